pumice-tile pump bias point, idle with the servo tracking, for the frozen noise runs of its sources
.include corner.spice
.include cells.spice

.param trim=8
.param vctrl=0.30

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref {10u/rspread}
Ven ena 0 {vdd}
Ren ena en 1k
Vst sta 0 {vdd}
Rst sta rc_start 1k
Rck vss ref_clk 1k
Cmv vc_mid_vco vss {1f*wireload}
Xbias iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias
Nrldo ib_ldo ib_ldo vss vss nmos_lvt l=42n nfin=3
Nrvco ib_vco ib_vco vss vss nmos_lvt l=42n nfin=3
Cw1 ib_cp vss {1f*wireload}
Cw2 vc_mid vss {1f*wireload}

* TRIM AND FORCE
Vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Rt0 t0 trim0 1k
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Rt1 t1 trim1 1k
Vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Rt2 t2 trim2 1k
Vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Rt3 t3 trim3 1k
Rf0 vss force0 1k
Rf1 vss force1 1k

* UP AND DN IDLE, SO THE SERVO TRACKS AND SETS THE DN SINK
Vup ua 0 0
Rup ua up 1k
Vupb uba 0 {vdd}
Rupb uba upb 1k
Vdn da 0 0
Rdn da dn 1k
Vdnb dba 0 {vdd}
Rdnb dba dnb 1k

* VCTRL HELD
Vhold vctrl 0 {vctrl}

X1 up upb dn dnb trim0 trim1 trim2 trim3 force0 force1 vc_lo vc_mid vc_hi ib_cp vctrl vdd vss cp

.control
op
let v_pup = v(x1.pup)
let v_ndn = v(x1.ndn)
let v_vbn = v(x1.vbn)
let v_ibias = v(ib_cp)
let v_trim0 = v(trim0)
let v_trim1 = v(trim1)
let v_trim2 = v(trim2)
let v_trim3 = v(trim3)
print v_pup v_ndn v_vbn v_ibias v_trim0 v_trim1 v_trim2 v_trim3
echo pumice run finished
.endc
.end
