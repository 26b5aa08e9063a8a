# Ring sideband table refused under signoff: ".ends vco"

The ring sideband table's input digest was taken from xschem's netlists, which close a cell with ".ends". The netlist that signoff hands a command bench closes each cell with ".ends NAME", so in the CI run of 41db6ed the model bench computed another digest at every corner, refused the table and gave no spur figure. The vco subcircuit was otherwise the same line for line.

The digest now reads ".ends NAME" as ".ends" and refuses an ".ends" that names another cell (tests/test_ring_sidebands_inputs.py). The three model netlists of that CI run then give the table's digest, e6517016.
