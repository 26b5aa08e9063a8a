* cp_table: I_up and I_dn into a held vctrl against vctrl, one trim code
.include corner.spice
.include cells.spice

.param trim=8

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
Vc vcs 0 0.3
Rc vcs vctrl 100

* ONE UP PULSE, THEN ONE DN PULSE, FROM THE SERVO'S SETTLED STATE AT EACH POINT
Vup ua 0 pwl(0 0 0.3n 0 0.32n {vdd} 0.68n {vdd} 0.7n 0)
Vdn da 0 pwl(0 0 4.3n 0 4.32n {vdd} 4.68n {vdd} 4.7n 0)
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
CLibias ibias vss {1f*wireload}

X1 up upb dn dnb trim0 trim1 trim2 trim3 force0 force1 vc_lo vc_mid vc_hi ibias vctrl vdd vss cp

.options method=trap
.control
* Each point starts from the operating point, where the servo tracks with both currents in the dummy branch
let index = 0
foreach point 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alter vc dc = $point
  tran 2p 4.8n
  let icp = (v(vcs)-v(vctrl))/100
  let offset = v(x1.dum)-v(vctrl)
  meas tran iup avg icp from=0.5n to=0.63n
  meas tran idn avg icp from=4.5n to=4.63n
  let iup_ua = -1e6*iup
  let idn_ua = 1e6*idn
  let offset_mv = 1e3*offset[0]
  set k = "$&index"
  echo iup_ua_$k = $&iup_ua
  echo idn_ua_$k = $&idn_ua
  echo offset_mv_$k = $&offset_mv
  let index = index + 1
end
echo pumice run finished
.endc
.end
