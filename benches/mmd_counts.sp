* mmd division count through a modulus sequence
* signoff supplies the corner (models, temperature, vdd, rspread, cspread, wireload) and the cells
* (signoff sim signoff/pumice-tile.toml mmd_counts --corner tt); benches/mmd_counts.py checks the counts.

.param fin_ghz=4
.param tck={1n/fin_ghz}
.param tstop={560*tck}

* The supply ramps up over 1 ns from zero, because at ff the operating point of the dynamic divider
* did not converge; the lead-in word covers the divider's start.
Vdd vdd 0 pwl(0 0 1n {vdd})

* INPUT CLOCK THROUGH TWO INVERTERS
Vck ck0 0 pulse(0 {vdd} 0 20p 20p {tck/2-20p} {tck})
NPa ckb ck0 vdd vdd pmos_lvt l=21n nfin=4
NNa ckb ck0 0 0 nmos_lvt l=21n nfin=3
NPb clk_in ckb vdd vdd pmos_lvt l=21n nfin=8
NNb clk_in ckb 0 0 nmos_lvt l=21n nfin=6

* MODULUS SEQUENCE
* Words change on a fixed time grid and are registered on div_clk below, as the modulator's
* output would be. Each word lasts two cycles of the longest modulus in flight plus two clock
* periods, so every word is loaded at least twice and each change is a checked pair.
*   from (tck)   0  30  52  70  88 120 154 188 220 284 348 382 416 480
*   word        10   7   8   7  15  16  15   4  31   4  16   8  31   7
* This crosses 7/8 and 15/16 both ways, by one and by jumps, and reaches both ends, 4 and 31.
* The run stops before the last change, 31 to 7, is checked; benches/mmd_counts.py lists the changes it saw.
Vs0 s0 0 pwl(0 0 {30*tck} 0 {30*tck+20p} {vdd} {52*tck} {vdd} {52*tck+20p} 0
+ {70*tck} 0 {70*tck+20p} {vdd} {120*tck} {vdd} {120*tck+20p} 0 {154*tck} 0 {154*tck+20p} {vdd}
+ {188*tck} {vdd} {188*tck+20p} 0 {220*tck} 0 {220*tck+20p} {vdd} {284*tck} {vdd} {284*tck+20p} 0
+ {416*tck} 0 {416*tck+20p} {vdd})
Vs1 s1 0 pwl(0 {vdd} {52*tck} {vdd} {52*tck+20p} 0 {70*tck} 0 {70*tck+20p} {vdd}
+ {120*tck} {vdd} {120*tck+20p} 0 {154*tck} 0 {154*tck+20p} {vdd} {188*tck} {vdd} {188*tck+20p} 0
+ {220*tck} 0 {220*tck+20p} {vdd} {284*tck} {vdd} {284*tck+20p} 0 {416*tck} 0 {416*tck+20p} {vdd})
Vs2 s2 0 pwl(0 0 {30*tck} 0 {30*tck+20p} {vdd} {52*tck} {vdd} {52*tck+20p} 0
+ {70*tck} 0 {70*tck+20p} {vdd} {120*tck} {vdd} {120*tck+20p} 0 {154*tck} 0 {154*tck+20p} {vdd}
+ {348*tck} {vdd} {348*tck+20p} 0 {416*tck} 0 {416*tck+20p} {vdd})
Vs3 s3 0 pwl(0 {vdd} {30*tck} {vdd} {30*tck+20p} 0 {52*tck} 0 {52*tck+20p} {vdd}
+ {70*tck} {vdd} {70*tck+20p} 0 {88*tck} 0 {88*tck+20p} {vdd} {120*tck} {vdd} {120*tck+20p} 0
+ {154*tck} 0 {154*tck+20p} {vdd} {188*tck} {vdd} {188*tck+20p} 0 {220*tck} 0 {220*tck+20p} {vdd}
+ {284*tck} {vdd} {284*tck+20p} 0 {382*tck} 0 {382*tck+20p} {vdd} {480*tck} {vdd} {480*tck+20p} 0)
Vs4 s4 0 pwl(0 0 {120*tck} 0 {120*tck+20p} {vdd} {154*tck} {vdd} {154*tck+20p} 0
+ {220*tck} 0 {220*tck+20p} {vdd} {284*tck} {vdd} {284*tck+20p} 0 {348*tck} 0 {348*tck+20p} {vdd}
+ {382*tck} {vdd} {382*tck+20p} 0 {416*tck} 0 {416*tck+20p} {vdd} {480*tck} {vdd} {480*tck+20p} 0)

* RETIMING TO DIV_CLK
* The word is registered on div_clk's rising edge, as the MASH's output is. An analog sample
* that closed while a grid change was still ramping held a half-switched word for a whole division,
* so the word changes only one clk_in period after modout, clear of the edge that loads it.
* The flops are held reset until the supply ramp ends, as the modulator would be, so every word
* loaded during the ramp is 0, which the check leaves out. A full word from the flops at a modout
* edge inside the ramp made the check judge a start-up division at ss.
Vwr wordrst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
ain [s0 s1 s2 s3 s4 div_clk wordrst] [d_s0 d_s1 d_s2 d_s3 d_s4 d_div d_rst] wordthreshold
.model wordthreshold adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
azero zero wordzero
.model wordzero d_pulldown(load=0)
aw0 d_s0 d_div zero d_rst d_w0 d_w0b wordflop
aw1 d_s1 d_div zero d_rst d_w1 d_w1b wordflop
aw2 d_s2 d_div zero d_rst d_w2 d_w2b wordflop
aw3 d_s3 d_div zero d_rst d_w3 d_w3b wordflop
aw4 d_s4 d_div zero d_rst d_w4 d_w4b wordflop
.model wordflop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
aout [d_w0 d_w1 d_w2 d_w3 d_w4] [b0 b1 b2 b3 b4] wordlevels
.model wordlevels dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
Rb0 b0 p0 1k
Rb1 b1 p1 1k
Rb2 b2 p2 1k
Rb3 b3 p3 1k
Rb4 b4 p4 1k

* DIVIDER AND ITS LOADS
Xmmd clk_in p0 p1 p2 p3 p4 div_clk modout vdd 0 mmd
Cdiv div_clk 0 2f
Cmod modout 0 1f
Cwin clk_in 0 {1f*wireload}
Cwdiv div_clk 0 {1f*wireload}
Cwmod modout 0 {1f*wireload}
Cwp0 p0 0 {1f*wireload}
Cwp1 p1 0 {1f*wireload}
Cwp2 p2 0 {1f*wireload}
Cwp3 p3 0 {1f*wireload}
Cwp4 p4 0 {1f*wireload}

* A 3 ps step, because the run at ff collapsed at 4 and 5 ps (tt and ss ran through at 5 ps)
* (failure note "Divider count deck collapses at ff with a 4 or 5 ps step").
.options method=trap
.save v(clk_in) v(div_clk) v(modout) v(p0) v(p1) v(p2) v(p3) v(p4)
.csparam stop={tstop}

.control
tran 3p $&stop 0 3p
rusage time
wrdata mmd_counts.txt v(clk_in) v(div_clk) v(modout) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
