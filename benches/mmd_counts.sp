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
* Words change on a fixed time grid and are retimed to div_clk below, as the modulator's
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
* Each bit is sampled by a pass gate while div_clk is high, so the word settles one clk_in period after
* modout and holds across the next modout edge.
NPi divb div_clk vdd vdd pmos_lvt l=21n nfin=1
NNi divb div_clk 0 0 nmos_lvt l=21n nfin=1
NNs0 s0 div_clk h0 0 nmos_lvt l=21n nfin=2
NPs0 s0 divb h0 vdd pmos_lvt l=21n nfin=2
NNs1 s1 div_clk h1 0 nmos_lvt l=21n nfin=2
NPs1 s1 divb h1 vdd pmos_lvt l=21n nfin=2
NNs2 s2 div_clk h2 0 nmos_lvt l=21n nfin=2
NPs2 s2 divb h2 vdd pmos_lvt l=21n nfin=2
NNs3 s3 div_clk h3 0 nmos_lvt l=21n nfin=2
NPs3 s3 divb h3 vdd pmos_lvt l=21n nfin=2
NNs4 s4 div_clk h4 0 nmos_lvt l=21n nfin=2
NPs4 s4 divb h4 vdd pmos_lvt l=21n nfin=2
Ch0 h0 0 10f
Ch1 h1 0 10f
Ch2 h2 0 10f
Ch3 h3 0 10f
Ch4 h4 0 10f
Eb0 b0 0 h0 0 1
Eb1 b1 0 h1 0 1
Eb2 b2 0 h2 0 1
Eb3 b3 0 h3 0 1
Eb4 b4 0 h4 0 1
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

* A 2 ps step, because 5 ps steps stopped on a collapsed time step at 0.55 ns.
.options method=trap
.csparam stop={tstop}

.control
tran 2p $&stop 0 2p
rusage time
wrdata mmd_counts.txt v(clk_in) v(div_clk) v(modout) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
