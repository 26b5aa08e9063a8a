* bias_rctimer: delay from rc_start falling to rc_done rising
.include corner.spice
.include cells.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref {10u/rspread}

* CONTROLS
Ven ena 0 {vdd}
Ren ena en 1k
Vst sta 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
NPst stb sta vdd vdd pmos_lvt l=21n nfin=2
Nst stb sta vss vss nmos_lvt l=21n nfin=2
NPs2 rc_start stb vdd vdd pmos_lvt l=21n nfin=2
Ns2 rc_start stb vss vss nmos_lvt l=21n nfin=2
Rck vss ref_clk 1k

* LOADS
Nrcp ib_cp ib_cp vss vss nmos_lvt l=42n nfin=3
Nrldo ib_ldo ib_ldo vss vss nmos_lvt l=42n nfin=3
Nrvco ib_vco ib_vco vss vss nmos_lvt l=42n nfin=3
Cl1 vref_ldo vss {1f*wireload}
Cl2 vc_lo vss {1f*wireload}
Cl3 vc_mid vss {1f*wireload}
Cl4 vc_hi vss {1f*wireload}
Cl5 rc_done vss {1f*wireload}
Cl6 rc_start vss {1f*wireload}
Cl7 vc_mid_vco vss {1f*wireload}

X1 iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias

.options method=trap
.control
tran 50p 800n
meas tran t_start when v(rc_start)=0.5*vdd fall=1
meas tran t_done when v(rc_done)=0.5*vdd rise=1
let rc_ns = 1e9*(t_done-t_start)
let rc_cycles = rc_ns/4
print rc_ns rc_cycles
.endc
.end
