* Oscillator, output buffer and divider for the settling run, fitted to the corner's oscillator and divider benches
* Each output leaves through 300 ohm, so the transistor blocks see real edges rather than a bridge's ideal source

* A charge tolerance ten times below the default keeps the step short into the PFD's reset. At the default
* the settling form collapsed there ("Timestep too small") whenever a quiet spell had let the step grow
.options chgtol=1e-15

.subckt vco vtune band0 band1 band2 ref_clk vc_mid ibias ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd vss
rin ibias vss 30k
aosc vtune osc fitted
.model fitted d_osc(cntl_array=[@CONTROL@] freq_array=[@FREQUENCY@]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ainv osc oscb ringinv
.model ringinv d_inverter(rise_delay=1p fall_delay=1p)
adac [osc oscb] [ph0_drive phb0_drive] ringlevels
rph0 ph0_drive ph0 300
rphb0 phb0_drive phb0 300
.model ringlevels dac_bridge(out_low=0 out_high=0.5 t_rise=15p t_fall=15p)
.ends vco

.subckt outbuf ph phb en clk_out clk_mmd vreg vdd vss
aadc [ph] [d] ringthreshold
.model ringthreshold adc_bridge(in_low=0.25 in_high=0.25 rise_delay=1p fall_delay=1p)
adac [d d] [out_drive mmd_drive] clocklevels
rout out_drive clk_out 300
rmmd mmd_drive clk_mmd 300
.model clocklevels dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends outbuf

* The divider's logic and load timing as in the transistor divider, with the MASH in the same image
* (ngspice's Icarus hook holds one simulation a process); the image is looked up where ngspice runs
.subckt mmd clk_in p0 p1 p2 p3 p4 div_clk modout vdd vss
aadc [clk_in] [dclk] logicthreshold
.model logicthreshold adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
adiv [dclk] [ddiv dmod dp4 dp3 dp2 dp1 dp0] divider
.model divider d_cosim simulation="ivlng" sim_args=["settling_cosim.vvp" "+n_int=@NINT@" "+frac=@FRAC@" @MODE@] delay=5p
adac [ddiv dmod dp0 dp1 dp2 dp3 dp4] [div_drive mod_drive p0 p1 p2 p3 p4] dividerlevels
rdiv div_drive div_clk 300
rmod mod_drive modout 300
.model dividerlevels dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends mmd
