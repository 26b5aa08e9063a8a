pumice-tile oscillator table, one band, vtune 0.10 to 0.50 V in 50 mV steps
.include corner.spice
.include cells.spice

.param band=7
.param fest={2.2e9*1.16**band}
.param tstep={1e-12*min(8, floor(1e12/(50*fest)))}

* The reference is checked over 20-30 ns against 30-40 ns, then vtune steps every 10 ns and each level is
* measured over its last 7 ns
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Vregl vregl 0 0.5
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 pwl(0 0.1 40n 0.1 40.05n 0.15 50n 0.15 50.05n 0.20 60n 0.20 60.05n 0.25 70n 0.25 70.05n 0.30 80n 0.30 80.05n 0.35 90n 0.35 90.05n 0.40 100n 0.40 100.05n 0.45 110n 0.45 110.05n 0.5)
Rtn tune_src vtune 10k

* REFERENCE CLOCK AND BAND CODE
Vclk clk_src 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rclk clk_src ref_clk 1k
Vb0 b0_src 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Rb0 b0_src band0 1k
Rb1 b1_src band1 1k
Rb2 b2_src band2 1k

* OSCILLATOR AND OUTPUT BUFFER INPUT LOAD
* The load runs from its own 0.5 V source, so i(Vreg) is the ring's tail current alone
Xvco vtune band0 band1 band2 ref_clk vc_mid ibias ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd vss vco
Vss vss 0 0
Nla la ph0 vss vss nmos_lvt l=21n nfin=4
Npla la ph0 vregl vregl pmos_lvt l=21n nfin=4
Nlb lb phb0 vss vss nmos_lvt l=21n nfin=4
Nplb lb phb0 vregl vregl pmos_lvt l=21n nfin=4
Cwa ph0 0 {1f*wireload}
Cwb phb0 0 {1f*wireload}

* PROBE OF THE DIFFERENTIAL SWING, NO LOAD ON THE RING
Bdif dif 0 v=v(ph0)-v(phb0)

.options method=trap
.csparam step={tstep}

* REFERENCE SETTLING
.meas tran ref_xs_a avg v(xvco.xs) from=20n to=30n
.meas tran ref_xs_b avg v(xvco.xs) from=30n to=40n
.meas tran ref_f1_a avg v(xvco.f1) from=20n to=30n
.meas tran ref_f1_b avg v(xvco.f1) from=30n to=40n
.meas tran ref_f2_a avg v(xvco.f2) from=20n to=30n
.meas tran ref_f2_b avg v(xvco.f2) from=30n to=40n
.meas tran ref_f3_a avg v(xvco.f3) from=20n to=30n
.meas tran ref_f3_b avg v(xvco.f3) from=30n to=40n
.meas tran preset_xs find v(xvco.xs) at=40n
.meas tran preset_f1 find v(xvco.f1) at=40n
.meas tran preset_f2 find v(xvco.f2) at=40n
.meas tran preset_f3 find v(xvco.f3) at=40n
.meas tran swing_min min v(dif) from=33n to=40n
.meas tran swing_max max v(dif) from=33n to=40n
.meas tran vrs_top avg v(xvco.vrs) from=103n to=110n

* FREQUENCY AND TAIL CURRENT, EIGHT CYCLES AT EACH LEVEL
.meas tran ta0 when v(ph0)=v(phb0) rise=1 td=33n
.meas tran tb0 when v(ph0)=v(phb0) rise=9 td=33n
.meas tran i_ring_0 avg i(Vreg) from=33n to=40n
.meas tran ta1 when v(ph0)=v(phb0) rise=1 td=43n
.meas tran tb1 when v(ph0)=v(phb0) rise=9 td=43n
.meas tran i_ring_1 avg i(Vreg) from=43n to=50n
.meas tran ta2 when v(ph0)=v(phb0) rise=1 td=53n
.meas tran tb2 when v(ph0)=v(phb0) rise=9 td=53n
.meas tran i_ring_2 avg i(Vreg) from=53n to=60n
.meas tran ta3 when v(ph0)=v(phb0) rise=1 td=63n
.meas tran tb3 when v(ph0)=v(phb0) rise=9 td=63n
.meas tran i_ring_3 avg i(Vreg) from=63n to=70n
.meas tran ta4 when v(ph0)=v(phb0) rise=1 td=73n
.meas tran tb4 when v(ph0)=v(phb0) rise=9 td=73n
.meas tran i_ring_4 avg i(Vreg) from=73n to=80n
.meas tran ta5 when v(ph0)=v(phb0) rise=1 td=83n
.meas tran tb5 when v(ph0)=v(phb0) rise=9 td=83n
.meas tran i_ring_5 avg i(Vreg) from=83n to=90n
.meas tran ta6 when v(ph0)=v(phb0) rise=1 td=93n
.meas tran tb6 when v(ph0)=v(phb0) rise=9 td=93n
.meas tran i_ring_6 avg i(Vreg) from=93n to=100n
.meas tran ta7 when v(ph0)=v(phb0) rise=1 td=103n
.meas tran tb7 when v(ph0)=v(phb0) rise=9 td=103n
.meas tran i_ring_7 avg i(Vreg) from=103n to=110n
.meas tran ta8 when v(ph0)=v(phb0) rise=1 td=113n
.meas tran tb8 when v(ph0)=v(phb0) rise=9 td=113n
.meas tran i_ring_8 avg i(Vreg) from=113n to=120n

.control
tran $&step 120n 0 $&step
wrdata reference.txt v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)
echo pumice run finished
.endc
.end
