pumice-tile oscillator sidebands, one band at one held vtune, ref_clk at a set duty
.include corner.spice
.include cells.spice

.param band=5
.param vtune=0.25
.param duty=0.5
.param tstop=80n
.param tsave=0

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Vregl vregl 0 0.5
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 {vtune}
Rtn tune_src vtune 10k

* REFERENCE CLOCK AND BAND CODE
* The high time is set between the 50% points of the 20 ps edges
Vclk clk_src 0 pulse(0 {vdd} 0.5n 20p 20p {duty*4n - 20p} 4n)
Rclk clk_src ref_clk 1k
Vb0 b0_src 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Rb0 b0_src band0 1k
Rb1 b1_src band1 1k
Rb2 b2_src band2 1k

* OSCILLATOR AND OUTPUT BUFFER INPUT LOAD
Xvco vtune band0 band1 band2 ref_clk vc_mid ibias ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd vss vco
Vss vss 0 0
Nla la ph0 vss vss nmos_lvt l=21n nfin=4
Npla la ph0 vregl vregl pmos_lvt l=21n nfin=4
Nlb lb phb0 vss vss nmos_lvt l=21n nfin=4
Nplb lb phb0 vregl vregl pmos_lvt l=21n nfin=4
Cwa ph0 0 {1f*wireload}
Cwb phb0 0 {1f*wireload}

Bdif dif 0 v=v(ph0)-v(phb0)

.options method=trap
.csparam stop={tstop}
.csparam save={tsave}

.control
save v(dif) v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)
tran 1p $&stop $&save 1p
wrdata sidebands.txt v(dif) v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)
echo pumice run finished
.endc
.end
