pumice-tile oscillator start-up, one band, bias current ramped from zero
.include corner.spice
.include cells.spice

.param band=0
.param vtune=0.10
.param fest={2.2e9*1.16**band}
.param tstep={1e-12*min(5, floor(1e12/(50*fest)))}

* SUPPLIES AND BIAS
* The bias current and so the tail start from 1%: with none at all the operating point at ff does
* not converge. pumice.bench adds the forced common-mode .ic
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Vregl vregl 0 0.5
Iib vdd ibias pwl(0 {0.1u/rspread} 0.2n {0.1u/rspread} 2.2n {10u/rspread})
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 {vtune}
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

* START-UP: SWING BY 20 NS, AND AGAIN ONCE THE REFERENCE HAS SETTLED
.meas tran t_release when v(xvco.hold)={vdd/2} fall=1
.meas tran start_min_raw min v(dif) from=16n to=20n
.meas tran start_min param='start_min_raw'
.meas tran start_max_raw max v(dif) from=16n to=20n
.meas tran start_max param='start_max_raw'
.meas tran swing_min_raw min v(dif) from=56n to=60n
.meas tran swing_min param='swing_min_raw'
.meas tran swing_max_raw max v(dif) from=56n to=60n
.meas tran swing_max param='swing_max_raw'
.meas tran i_tail_raw avg i(Vreg) from=50n to=60n
.meas tran i_tail param='i_tail_raw'

* REFERENCE SETTLING
.meas tran ref_xs_a_raw avg v(xvco.xs) from=40n to=50n
.meas tran ref_xs_a param='ref_xs_a_raw'
.meas tran ref_xs_b_raw avg v(xvco.xs) from=50n to=60n
.meas tran ref_xs_b param='ref_xs_b_raw'
.meas tran ref_f1_a_raw avg v(xvco.f1) from=40n to=50n
.meas tran ref_f1_a param='ref_f1_a_raw'
.meas tran ref_f1_b_raw avg v(xvco.f1) from=50n to=60n
.meas tran ref_f1_b param='ref_f1_b_raw'
.meas tran ref_f2_a_raw avg v(xvco.f2) from=40n to=50n
.meas tran ref_f2_a param='ref_f2_a_raw'
.meas tran ref_f2_b_raw avg v(xvco.f2) from=50n to=60n
.meas tran ref_f2_b param='ref_f2_b_raw'
.meas tran ref_f3_a_raw avg v(xvco.f3) from=40n to=50n
.meas tran ref_f3_a param='ref_f3_a_raw'
.meas tran ref_f3_b_raw avg v(xvco.f3) from=50n to=60n
.meas tran ref_f3_b param='ref_f3_b_raw'

.control
tran $&step 60n 0 $&step
wrdata reference.txt v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)
echo pumice run finished
.endc
.end
