pumice-tile oscillator table, one band, vtune 0.10 to 0.50 V in 50 mV steps
.include corner.spice
.include cells.spice

.param band=7
.param fest={2.2e9*1.16**band}
.param tstep={1e-12*min(5, floor(1e12/(50*fest)))}

* The reference is checked over 25-35 ns against 35-45 ns, then vtune steps every 10 ns and each level is
* measured over its last 7 ns (8 ns for the first, which holds band 0 at ff near 1.25 GHz)
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Vregl vregl 0 0.5
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 pwl(0 0.1 45n 0.1 45.05n 0.15 55n 0.15 55.05n 0.20 65n 0.20 65.05n 0.25 75n 0.25 75.05n 0.30 85n 0.30 85.05n 0.35 95n 0.35 95.05n 0.40 105n 0.40 105.05n 0.45 115n 0.45 115.05n 0.5)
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
.meas tran ref_xs_a_raw avg v(xvco.xs) from=25n to=35n
.meas tran ref_xs_a param='ref_xs_a_raw'
.meas tran ref_xs_b_raw avg v(xvco.xs) from=35n to=45n
.meas tran ref_xs_b param='ref_xs_b_raw'
.meas tran ref_f1_a_raw avg v(xvco.f1) from=25n to=35n
.meas tran ref_f1_a param='ref_f1_a_raw'
.meas tran ref_f1_b_raw avg v(xvco.f1) from=35n to=45n
.meas tran ref_f1_b param='ref_f1_b_raw'
.meas tran ref_f2_a_raw avg v(xvco.f2) from=25n to=35n
.meas tran ref_f2_a param='ref_f2_a_raw'
.meas tran ref_f2_b_raw avg v(xvco.f2) from=35n to=45n
.meas tran ref_f2_b param='ref_f2_b_raw'
.meas tran ref_f3_a_raw avg v(xvco.f3) from=25n to=35n
.meas tran ref_f3_a param='ref_f3_a_raw'
.meas tran ref_f3_b_raw avg v(xvco.f3) from=35n to=45n
.meas tran ref_f3_b param='ref_f3_b_raw'
.meas tran preset_xs_raw find v(xvco.xs) at=45n
.meas tran preset_xs param='preset_xs_raw'
.meas tran preset_f1_raw find v(xvco.f1) at=45n
.meas tran preset_f1 param='preset_f1_raw'
.meas tran preset_f2_raw find v(xvco.f2) at=45n
.meas tran preset_f2 param='preset_f2_raw'
.meas tran preset_f3_raw find v(xvco.f3) at=45n
.meas tran preset_f3 param='preset_f3_raw'
.meas tran swing_min_raw min v(dif) from=38n to=45n
.meas tran swing_min param='swing_min_raw'
.meas tran swing_max_raw max v(dif) from=38n to=45n
.meas tran swing_max param='swing_max_raw'
.meas tran vrs_top_raw avg v(xvco.vrs) from=108n to=115n
.meas tran vrs_top param='vrs_top_raw'

* FREQUENCY AND TAIL CURRENT, EIGHT CYCLES AT EACH LEVEL
.meas tran ta0 when v(ph0)=v(phb0) rise=1 td=37n
.meas tran tb0 when v(ph0)=v(phb0) rise=9 td=37n
.meas tran i_ring_0_raw avg i(Vreg) from=38n to=45n
.meas tran i_ring_0 param='i_ring_0_raw'
.meas tran ta1 when v(ph0)=v(phb0) rise=1 td=48n
.meas tran tb1 when v(ph0)=v(phb0) rise=9 td=48n
.meas tran i_ring_1_raw avg i(Vreg) from=48n to=55n
.meas tran i_ring_1 param='i_ring_1_raw'
.meas tran ta2 when v(ph0)=v(phb0) rise=1 td=58n
.meas tran tb2 when v(ph0)=v(phb0) rise=9 td=58n
.meas tran i_ring_2_raw avg i(Vreg) from=58n to=65n
.meas tran i_ring_2 param='i_ring_2_raw'
.meas tran ta3 when v(ph0)=v(phb0) rise=1 td=68n
.meas tran tb3 when v(ph0)=v(phb0) rise=9 td=68n
.meas tran i_ring_3_raw avg i(Vreg) from=68n to=75n
.meas tran i_ring_3 param='i_ring_3_raw'
.meas tran ta4 when v(ph0)=v(phb0) rise=1 td=78n
.meas tran tb4 when v(ph0)=v(phb0) rise=9 td=78n
.meas tran i_ring_4_raw avg i(Vreg) from=78n to=85n
.meas tran i_ring_4 param='i_ring_4_raw'
.meas tran ta5 when v(ph0)=v(phb0) rise=1 td=88n
.meas tran tb5 when v(ph0)=v(phb0) rise=9 td=88n
.meas tran i_ring_5_raw avg i(Vreg) from=88n to=95n
.meas tran i_ring_5 param='i_ring_5_raw'
.meas tran ta6 when v(ph0)=v(phb0) rise=1 td=98n
.meas tran tb6 when v(ph0)=v(phb0) rise=9 td=98n
.meas tran i_ring_6_raw avg i(Vreg) from=98n to=105n
.meas tran i_ring_6 param='i_ring_6_raw'
.meas tran ta7 when v(ph0)=v(phb0) rise=1 td=108n
.meas tran tb7 when v(ph0)=v(phb0) rise=9 td=108n
.meas tran i_ring_7_raw avg i(Vreg) from=108n to=115n
.meas tran i_ring_7 param='i_ring_7_raw'
.meas tran ta8 when v(ph0)=v(phb0) rise=1 td=118n
.meas tran tb8 when v(ph0)=v(phb0) rise=9 td=118n
.meas tran i_ring_8_raw avg i(Vreg) from=118n to=125n
.meas tran i_ring_8 param='i_ring_8_raw'

.control
tran $&step 125n 0 $&step
wrdata reference.txt v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)
echo pumice run finished
.endc
.end
