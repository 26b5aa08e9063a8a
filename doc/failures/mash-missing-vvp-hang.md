# d_cosim hangs when the Icarus image is missing

benches/mash_cosim.sp was run in a folder that held mash111_cosim.spice but not mash111_cosim.vvp. Icarus printed "Unable to open input file", d_cosim warned of mismatched input and output counts (23/0 and 5/0), and ngspice then sat in the initial transient solution with no CPU use and never exited. The deck needs the image that benches/cosim/build.sh writes into the folder where ngspice runs. The pytest case that runs the deck builds the image first and guards the ngspice run with a 120 s timeout, and any script that runs the hook-up should check for the image before it starts ngspice.
