* bias_off: output currents and vc_hi with the bias block disabled

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref {10u/rspread}

* CONTROLS
Ven ena 0 {vdd}
Ren ena en 1k
Vst sta 0 {vdd}
Rst sta rc_start 1k
Rck vss ref_clk 1k

* RECEIVING DIODES, CURRENT SENSED BY 0 V SOURCES
Vscp ib_cp rcp 0
Nrcp rcp rcp vss vss nmos_lvt l=42n nfin=3
Vsldo ib_ldo rldo 0
Nrldo rldo rldo vss vss nmos_lvt l=42n nfin=3
Vsvco ib_vco rvco 0
Nrvco rvco rvco vss vss nmos_lvt l=42n nfin=3

* PORT LOADS
Cl1 vref_ldo vss {1f*wireload}
Cl2 vc_lo vss {1f*wireload}
Cl3 vc_mid vss {1f*wireload}
Cl4 vc_hi vss {1f*wireload}
Cl5 rc_done vss {1f*wireload}
Cl6 iref vss {1f*wireload}
Cl7 vc_mid_vco vss {1f*wireload}

X1 iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias

.options method=trap
.control
alter ven dc=0
op
rusage time
let ib_cp_off_na = 1e9*i(vscp)
let ib_ldo_off_na = 1e9*i(vsldo)
let ib_vco_off_na = 1e9*i(vsvco)
let vc_hi_off_mv = 1e3*v(vc_hi)
print ib_cp_off_na ib_ldo_off_na ib_vco_off_na vc_hi_off_mv
echo pumice run finished
.endc
.end
