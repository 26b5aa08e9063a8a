.subckt mash111_cosim clk rst_n n_int0 n_int1 n_int2 n_int3 n_int4 frac0 frac1 frac2 frac3 frac4
+ frac5 frac6 frac7 frac8 frac9 frac10 frac11 frac12 frac13 frac14 frac15 p0 p1 p2 p3 p4

* INPUT BRIDGES
ain [clk rst_n n_int4 n_int3 n_int2 n_int1 n_int0 frac15 frac14 frac13 frac12 frac11 frac10 frac9
+ frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0]
+ [d_clk d_rst_n d_n_int4 d_n_int3 d_n_int2 d_n_int1 d_n_int0 d_frac15 d_frac14 d_frac13 d_frac12
+ d_frac11 d_frac10 d_frac9 d_frac8 d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1 d_frac0] threshold
.model threshold adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2p fall_delay=2p

* MODULATOR
* The vector order is the wrapper's, MSB first: {clk, rst_n, n_int, frac} in and p out.
* The image from benches/cosim/build.sh is looked up in the folder where ngspice runs.
* Without it ngspice waits forever instead of failing, so check that it was built.
amash [d_clk d_rst_n d_n_int4 d_n_int3 d_n_int2 d_n_int1 d_n_int0 d_frac15 d_frac14 d_frac13
+ d_frac12 d_frac11 d_frac10 d_frac9 d_frac8 d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1
+ d_frac0]
+ [d_p4 d_p3 d_p2 d_p1 d_p0] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["mash111_cosim.vvp"] delay=5p

* OUTPUT BRIDGES
* Each bit leaves through 1 kohm, close to a small standard cell's drive.
aout [d_p0 d_p1 d_p2 d_p3 d_p4] [drive_p0 drive_p1 drive_p2 drive_p3 drive_p4] levels
.model levels dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p
rp0 drive_p0 p0 1k
rp1 drive_p1 p1 1k
rp2 drive_p2 p2 1k
rp3 drive_p3 p3 1k
rp4 drive_p4 p4 1k
.ends mash111_cosim
