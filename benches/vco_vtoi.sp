* vco_vtoi: V-to-I local gain over the control range and its settling after a step
.include corner.spice
.include cells.spice

.param band=7
.param tsettle=40n
.param thold=8n
.param tstep=5p

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Vss vss 0 0
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k

* CONTROL STAIRCASE, 0.15 TO 0.45 V IN 50 MV STEPS WITH 20 PS EDGES
Vtn tune_src 0 pwl(0 0.15
+ {tsettle} 0.15 {tsettle+20p} 0.20
+ {tsettle+thold} 0.20 {tsettle+thold+20p} 0.25
+ {tsettle+2*thold} 0.25 {tsettle+2*thold+20p} 0.30
+ {tsettle+3*thold} 0.30 {tsettle+3*thold+20p} 0.35
+ {tsettle+4*thold} 0.35 {tsettle+4*thold+20p} 0.40
+ {tsettle+5*thold} 0.40 {tsettle+5*thold+20p} 0.45)
Rtn tune_src vtune 100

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
Nla la ph0 vss vss nmos_lvt l=21n nfin=4
Npla la ph0 vreg vreg pmos_lvt l=21n nfin=4
Nlb lb phb0 vss vss nmos_lvt l=21n nfin=4
Nplb lb phb0 vreg vreg pmos_lvt l=21n nfin=4
Cwa ph0 0 {1f*wireload}
Cwb phb0 0 {1f*wireload}

.options method=trap
.csparam step={tstep}
.csparam stop={tsettle+6*thold}

.csparam tset={tsettle}
.csparam th={thold}

.control
tran $&step $&stop 0 $&step
* RING CURRENT OVER THE LAST 2.5 NS OF EACH LEVEL
let ilist = vector(7)
let k = 0
while k < 7
  let tb = tset + k*th - 2.5e-9
  let te = tset + k*th
  meas tran iavg avg i(Vreg) from=$&tb to=$&te
  let ilist[$&k] = -iavg
  let k = k + 1
end
let g = vector(6)
let k = 0
while k < 6
  let k1 = k + 1
  let g[$&k] = (ilist[$&k1] - ilist[$&k])/0.05
  let k = k + 1
end
let gmean = mean(g)
let gain_ma_per_v = 1e3*gmean
let gdev = abs(g/gmean - 1)
let gain_dev_pct = 100*vecmax(gdev)
let i_ratio = ilist[6]/ilist[0]

* MIRROR GATE AFTER THE 0.30 TO 0.35 V STEP
let ta = tset + 3*th - 1e-9
let tb = tset + 3*th
let tc = tset + 4*th - 1e-9
let td = tset + 4*th
meas tran dn_a avg v(xvco.dn) from=$&ta to=$&tb
meas tran dn_b avg v(xvco.dn) from=$&tc to=$&td
let tq = tb - 0.1e-9
meas tran t_step when v(vtune)=0.325 rise=1 td=$&tq
let lvl = dn_a + 0.632*(dn_b - dn_a)
meas tran t_63 when v(xvco.dn)=$&lvl cross=1 td=$&t_step
let pole_mhz = 1e-6/(2*3.14159265*(t_63 - t_step))
echo "gain_ma_per_v = $&gain_ma_per_v"
echo "gain_dev_pct = $&gain_dev_pct"
echo "i_ratio = $&i_ratio"
echo "pole_mhz = $&pole_mhz"
print ilist g
* REFERENCE CHECK: TWO 10 NS WINDOWS BEFORE THE FIRST FIGURE
let tref_a = tset - 20e-9
let tref_m = tset - 10e-9
let worst = 0
foreach node xs f1 f2 f3
  meas tran ref_a avg v(xvco.$node) from=$&tref_a to=$&tref_m
  meas tran ref_b avg v(xvco.$node) from=$&tref_m to=$&tset
  let move = abs(ref_b - ref_a)
  if move > worst
    let worst = move
  end
end
let ref_move_mv = 1e3*worst
echo "ref_move_mv = $&ref_move_mv"
if ref_move_mv < 1
  echo pumice run finished
else
  echo "reference not settled before the figures, so they are not valid"
end
.endc
.end
