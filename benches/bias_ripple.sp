* bias_ripple: 20 mV of 50 MHz ripple on vdd, taps and output currents into their next stages
.include corner.spice
.include cells.spice

.param ripple=20m
.param fripple=50meg
.param tripple=20n

* SUPPLIES AND REFERENCE
Vdd vdd 0 sin({vdd} {ripple} {fripple} {tripple})
Vss vss 0 0
Iref vdd iref {10u/rspread}

* CONTROLS
Ven ena 0 {vdd}
Ren ena en 1k
Rst vss rc_start 1k
Rck vss ref_clk 1k

* REGULATOR ON THE FILTERED REFERENCE, AT 3 MA
Xldo vref_ldo ib_ldo en vreg vdd vss ldo
Iload vreg vss 3m

* OSCILLATOR INPUTS ON THE FILTERED MID TAP: REFERENCE AMPLIFIER AND V-TO-I REPLICA GATES
* Their sources and drains are tied to vdd, so the gate capacitance couples the whole ripple.
Nlm1 vdd vc_mid_vco vdd vdd pmos_lvt l=42n nfin=4
Nlm2 vdd vc_mid_vco vdd vdd pmos_lvt l=21n nfin=32

* CURRENT OUTPUTS INTO DIODES, SENSED BY 0 V SOURCES
Vscp ib_cp rcp 0
Nrcp rcp rcp vss vss nmos_lvt l=42n nfin=4
Vsvco ib_vco rvco 0
Nrvco rvco rvco vss vss nmos_lvt l=42n nfin=4

* PORT LOADS
Cl1 vref_ldo vss {1f*wireload}
Cl2 vc_lo vss {1f*wireload}
Cl3 vc_mid vss {1f*wireload}
Cl4 vc_hi vss {1f*wireload}
Cl5 rc_done vss {1f*wireload}
Cl6 vc_mid_vco vss {1f*wireload}
Cl7 ib_ldo vss {1f*wireload}
Cl8 vreg vss {1f*wireload}

X1 iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias

.options method=trap
.control
tran 10p 120n 0 10p
let icp_ua = 1e6*i(vscp)
let ivco_ua = 1e6*i(vsvco)
wrdata bias_ripple.txt v(vref_ldo) v(vc_mid_vco) v(vc_mid) v(vc_hi) icp_ua ivco_ua v(vreg)
echo pumice run finished
.endc
.end
