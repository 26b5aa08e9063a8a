* pumice-tile analog top level

.subckt pumice_tile ref_clk iref en_bias en_ldo en_clk rc_start rc_done
+ band0 band1 band2 trim0 trim1 trim2 trim3 force0 force1 ctrim0 ctrim1 ctrim2
+ p0 p1 p2 p3 p4 clk_out div_clk modout vdd vss

* BIAS AND SUPPLY
xbias iref ref_clk en_bias rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias
xldo vref_ldo ib_ldo en_ldo vreg vdd vss ldo

* OSCILLATOR AND OUTPUT
xvco vtune band0 band1 band2 ref_clk vc_mid_vco ib_vco ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd vss vco
xout ph0 phb0 en_clk clk_out clk_mmd vreg vdd vss outbuf

* FEEDBACK
xmmd clk_mmd p0 p1 p2 p3 p4 div_clk modout vdd vss mmd
xpfd ref_clk div_clk up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 force0 force1 vc_lo vc_mid vc_hi ib_cp vctrl vdd vss cp
xlf vctrl vtune ctrim0 ctrim1 ctrim2 vdd vss loop_filter

* WIRE LOAD BETWEEN BLOCKS
cw_ib_cp ib_cp vss {1f*wireload}
cw_ib_ldo ib_ldo vss {1f*wireload}
cw_ib_vco ib_vco vss {1f*wireload}
cw_vref_ldo vref_ldo vss {1f*wireload}
cw_vc_lo vc_lo vss {1f*wireload}
cw_vc_mid vc_mid vss {1f*wireload}
cw_vc_hi vc_hi vss {1f*wireload}
cw_vc_mid_vco vc_mid_vco vss {1f*wireload}
cw_vreg vreg vss {1f*wireload}
cw_vtune vtune vss {1f*wireload}
cw_vctrl vctrl vss {1f*wireload}
cw_ph0 ph0 vss {1f*wireload}
cw_phb0 phb0 vss {1f*wireload}
cw_clk_mmd clk_mmd vss {1f*wireload}
cw_div_clk div_clk vss {1f*wireload}
cw_modout modout vss {1f*wireload}
cw_up up vss {1f*wireload}
cw_upb upb vss {1f*wireload}
cw_dn dn vss {1f*wireload}
cw_dnb dnb vss {1f*wireload}
cw_ref_clk ref_clk vss {1f*wireload}
cw_clk_out clk_out vss {1f*wireload}

* WIRE LOAD OF THE LOGIC'S CODES, ENABLES AND THE REFERENCE CURRENT
cw_iref iref vss {1f*wireload}
cw_en_bias en_bias vss {1f*wireload}
cw_en_ldo en_ldo vss {1f*wireload}
cw_en_clk en_clk vss {1f*wireload}
cw_rc_start rc_start vss {1f*wireload}
cw_rc_done rc_done vss {1f*wireload}
cw_band0 band0 vss {1f*wireload}
cw_band1 band1 vss {1f*wireload}
cw_band2 band2 vss {1f*wireload}
cw_trim0 trim0 vss {1f*wireload}
cw_trim1 trim1 vss {1f*wireload}
cw_trim2 trim2 vss {1f*wireload}
cw_trim3 trim3 vss {1f*wireload}
cw_force0 force0 vss {1f*wireload}
cw_force1 force1 vss {1f*wireload}
cw_ctrim0 ctrim0 vss {1f*wireload}
cw_ctrim1 ctrim1 vss {1f*wireload}
cw_ctrim2 ctrim2 vss {1f*wireload}
cw_p0 p0 vss {1f*wireload}
cw_p1 p1 vss {1f*wireload}
cw_p2 p2 vss {1f*wireload}
cw_p3 p3 vss {1f*wireload}
cw_p4 p4 vss {1f*wireload}
.ends pumice_tile
