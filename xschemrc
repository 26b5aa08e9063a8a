append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
