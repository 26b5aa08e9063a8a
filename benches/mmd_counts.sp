* mmd division count through a modulus sequence
.include corner.spice
.include cells.spice

.param fin_ghz=4
.param tck={1n/fin_ghz}
.param tstop={317*tck}

Vdd vdd 0 {vdd}

* INPUT CLOCK THROUGH TWO INVERTERS
Vck ck0 0 pulse(0 {vdd} 0 20p 20p {tck/2-20p} {tck})
NPa ckb ck0 vdd vdd pmos_lvt l=21n nfin=4
NNa ckb ck0 0 0 nmos_lvt l=21n nfin=3
NPb clk_in ckb vdd vdd pmos_lvt l=21n nfin=8
NNb clk_in ckb 0 0 nmos_lvt l=21n nfin=6

* MODULUS SEQUENCE
* Words change on a fixed time grid and are retimed to div_clk below, as the modulator's
* output would be. Each word lasts one cycle of the longest modulus in flight plus one
* clock period, so every word is loaded at least once.
Vs0 s0 0 pwl(0 0 {15*tck} 0 {15*tck+20p} {vdd} {23*tck} {vdd} {23*tck+20p} 0 
+ {32*tck} 0 {32*tck+20p} {vdd} {42*tck} {vdd} {42*tck+20p} 0 
+ {52*tck} 0 {52*tck+20p} {vdd} {62*tck} {vdd} {62*tck+20p} 0 
+ {86*tck} 0 {86*tck+20p} {vdd} {102*tck} {vdd} {102*tck+20p} 0 
+ {119*tck} 0 {119*tck+20p} {vdd} {137*tck} {vdd} {137*tck+20p} 0 
+ {155*tck} 0 {155*tck+20p} {vdd} {173*tck} {vdd} {173*tck+20p} 0 
+ {206*tck} 0 {206*tck+20p} {vdd} {273*tck} {vdd} {273*tck+20p} 0)
Vs1 s1 0 pwl(0 0 {8*tck} 0 {8*tck+20p} {vdd} {23*tck} {vdd} {23*tck+20p} 0 
+ {52*tck} 0 {52*tck+20p} {vdd} {102*tck} {vdd} {102*tck+20p} 0 
+ {155*tck} 0 {155*tck+20p} {vdd} {190*tck} {vdd} {190*tck+20p} 0 
+ {221*tck} 0 {221*tck+20p} {vdd} {273*tck} {vdd} {273*tck+20p} 0)
Vs2 s2 0 pwl(0 0 {8*tck} 0 {8*tck+20p} {vdd} {23*tck} {vdd} {23*tck+20p} 0 
+ {52*tck} 0 {52*tck+20p} {vdd} {102*tck} {vdd} {102*tck+20p} 0 
+ {155*tck} 0 {155*tck+20p} {vdd} {221*tck} {vdd} {221*tck+20p} 0 
+ {241*tck} 0 {241*tck+20p} {vdd})
Vs3 s3 0 pwl(0 0 {23*tck} 0 {23*tck+20p} {vdd} {52*tck} {vdd} {52*tck+20p} 0 
+ {71*tck} 0 {71*tck+20p} {vdd} {102*tck} {vdd} {102*tck+20p} 0 
+ {155*tck} 0 {155*tck+20p} {vdd} {190*tck} {vdd} {190*tck+20p} 0 
+ {241*tck} 0 {241*tck+20p} {vdd} {273*tck} {vdd} {273*tck+20p} 0)
Vs4 s4 0 pwl(0 0 {102*tck} 0 {102*tck+20p} {vdd} {155*tck} {vdd} {155*tck+20p} 0 
+ {221*tck} 0 {221*tck+20p} {vdd} {273*tck} {vdd} {273*tck+20p} 0)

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

* A 2 ps step, because 5 ps steps stopped on a collapsed time step at 0.55 ns.
.options method=trap
.csparam stop={tstop}

.control
tran 2p $&stop 0 2p
wrdata mmd_counts.txt v(clk_in) v(div_clk) v(modout) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
