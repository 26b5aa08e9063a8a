* cp_pulse: UP and DN pulse pair from PFD-like drivers, switching delay and current edges
.include corner.spice
.include cells.spice

.param trim=8
.param vc=0.3

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {10u/rspread}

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
Vlo vc_lo 0 0.2
Vmid vc_mid 0 0.3
Vhi vc_hi 0 0.4

* VCTRL, HELD THROUGH 100 OHM
Vc vcs 0 {vc}
Rc vcs vctrl 100

* UP LEADS DN BY 300 PS, BOTH RESET 80 PS LATER, THEN A LONE DN PULSE
Vup ua 0 pwl(0 0 8n 0 8.02n {vdd} 8.38n {vdd} 8.4n 0)
Vdn da 0 pwl(0 0 8.3n 0 8.32n {vdd} 8.38n {vdd} 8.4n 0 14n 0 14.02n {vdd} 14.3n {vdd} 14.32n 0)
NPD1 upb ua vdd vdd pmos_lvt l=21n nfin=2
ND1 upb ua vss vss nmos_lvt l=21n nfin=2
NPD2 up upb vdd vdd pmos_lvt l=21n nfin=2
ND2 up upb vss vss nmos_lvt l=21n nfin=2
NPD3 dnb da vdd vdd pmos_lvt l=21n nfin=2
ND3 dnb da vss vss nmos_lvt l=21n nfin=2
NPD4 dn dnb vdd vdd pmos_lvt l=21n nfin=2
ND4 dn dnb vss vss nmos_lvt l=21n nfin=2

* PORT LOADS
CLup up vss {1f*wireload}
CLupb upb vss {1f*wireload}
CLdn dn vss {1f*wireload}
CLdnb dnb vss {1f*wireload}
CLvctrl vctrl vss {1f*wireload}

X1 up upb dn dnb trim0 trim1 trim2 trim3 force0 force1 vc_lo vc_mid vc_hi ibias vctrl vdd vss cp

.options method=trap
.control
tran 2p 16n
let iout = 1e6*(v(vctrl)-v(vcs))/100
meas tran iup_ua avg iout from=8.15n to=8.28n
meas tran idn_ua avg iout from=14.15n to=14.28n
let up10 = 0.1*iup_ua
let up50 = 0.5*iup_ua
let up90 = 0.9*iup_ua
let dn10 = 0.1*idn_ua
let dn50 = 0.5*idn_ua
let dn90 = 0.9*idn_ua
meas tran t_up when v(up)=0.5*vdd rise=1
meas tran t_up50 when iout=up50 rise=1
meas tran t_up10 when iout=up10 rise=1
meas tran t_up90 when iout=up90 rise=1
meas tran t_dn when v(dn)=0.5*vdd rise=2
meas tran t_dn50 when iout=dn50 td=13n fall=1
meas tran t_dn10 when iout=dn10 td=13n fall=1
meas tran t_dn90 when iout=dn90 td=13n fall=1
let up_delay_ps = 1e12*(t_up50-t_up)
let up_rise_ps = 1e12*(t_up90-t_up10)
let dn_delay_ps = 1e12*(t_dn50-t_dn)
let dn_rise_ps = 1e12*(t_dn90-t_dn10)
let dum_offset_mv = 1e3*(v(x1.dum)[0]-v(vctrl)[0])
print iup_ua idn_ua up_delay_ps up_rise_ps dn_delay_ps dn_rise_ps dum_offset_mv
echo pumice run finished
.endc
.end
