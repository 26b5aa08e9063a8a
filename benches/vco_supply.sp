* vco_supply: ring frequency change for a 20 mV step of vreg at fixed band and control voltage
.include corner.spice
.include cells.spice

.param band=7
.param vtune=0.45
.param tsettle=40n
.param dvreg=0.02
.param ncycles=30
.param tstep={1e-12*min(8, floor(1e12/(50*2.2e9*1.16**band)))}
.param tcount={1.4*ncycles/(1.5e9*1.12**band)}
.param tstepv={tsettle + tcount}
.param tstop={tstepv + 3n + tcount}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 pwl(0 {0.5 - dvreg/2} {tstepv} {0.5 - dvreg/2} {tstepv + 1n} {0.5 + dvreg/2})
Vss vss 0 0
Iib vdd ibias {10u/rspread}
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
Nla la ph0 vss vss nmos_lvt l=21n nfin=4
Npla la ph0 vreg vreg pmos_lvt l=21n nfin=4
Nlb lb phb0 vss vss nmos_lvt l=21n nfin=4
Nplb lb phb0 vreg vreg pmos_lvt l=21n nfin=4
Cwa ph0 0 {1f*wireload}
Cwb phb0 0 {1f*wireload}

.options method=trap
.csparam step={tstep}
.csparam stop={tstop}
.csparam tset={tsettle}

.meas tran tl_first when v(ph0)=v(phb0) rise=1 td={tsettle}
.meas tran tl_last when v(ph0)=v(phb0) rise={ncycles+1} td={tsettle}
.meas tran th_first when v(ph0)=v(phb0) rise=1 td={tstepv + 3n}
.meas tran th_last when v(ph0)=v(phb0) rise={ncycles+1} td={tstepv + 3n}
.meas tran f_lo_ghz param='ncycles/(tl_last - tl_first)/1e9'
.meas tran f_hi_ghz param='ncycles/(th_last - th_first)/1e9'
.meas tran sens_pct_per_10mv param='100*(f_hi_ghz/f_lo_ghz - 1)*0.01/dvreg'


.control
tran $&step $&stop 0 $&step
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
