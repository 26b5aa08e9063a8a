# Two Icarus images in one ngspice run

The first settling run had the MASH and a behavioural divider as two d_cosim instances with simulation="ivlng". ngspice printed "This VVP simulation has already run and can not be reused" and the divider never produced an edge, because the Icarus hook holds one simulation a process. The settling run now uses one image, benches/behavioural/settling_cosim.sv, which holds the divider and instantiates rtl/mash111.sv, and takes the channel as plusargs.
