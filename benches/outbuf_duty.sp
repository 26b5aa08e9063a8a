* outbuf_duty: output buffer driven by the oscillator near 4 GHz, duty, edges and enable gating
.include corner.spice
.include cells.spice

.param band=7
.param vtune=0.40
.param tsettle=60n
.param tstep=4p
.param tstop=90n

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Vss vss 0 0
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 {vtune}
Rtn tune_src vtune 10k

* REFERENCE CLOCK, BAND CODE AND ENABLE
Vclk clk_src 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rclk clk_src ref_clk 1k
Vb0 b0_src 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Rb0 b0_src band0 1k
Rb1 b1_src band1 1k
Rb2 b2_src band2 1k
* en falls and rises four times at unrelated instants, once in each quarter of the clock period
Ven en_src 0 pwl(0 {vdd} 70.000n {vdd} 70.020n 0 71.563n 0 71.583n {vdd} 73.127n {vdd} 73.147n 0 74.689n 0 74.709n {vdd} 76.251n {vdd} 76.271n 0 77.813n 0 77.833n {vdd} 79.376n {vdd} 79.396n 0 80.938n 0 80.958n {vdd})
Ren en_src en 1k

* OSCILLATOR, BUFFER AND LOADS
Xvco vtune band0 band1 band2 ref_clk vc_mid ibias ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd vss vco
Xbuf ph0 phb0 en clk_out clk_mmd vreg vdd vss outbuf
Cwa ph0 0 {1f*wireload}
Cwb phb0 0 {1f*wireload}
Cwe en 0 {1f*wireload}
Cout clk_out 0 30f
Cmmd clk_mmd 0 {3f + 1f*wireload}

.options method=trap
.csparam step={tstep}
.csparam stop={tstop}

.csparam tset={tsettle}
.csparam vsup={vdd}

.control
tran $&step $&stop 0 $&step
let lo = 0.2*vsup
let hi = 0.8*vsup
let mid = 0.5*vsup

* DUTY AND EDGES, ENABLED
meas tran t_r1 when v(clk_out)=$&mid rise=1 td=$&tset
meas tran t_f1 when v(clk_out)=$&mid fall=1 td=$&t_r1
meas tran t_r9 when v(clk_out)=$&mid rise=9 td=$&tset
meas tran tr_a when v(clk_out)=$&lo rise=2 td=$&tset
meas tran tr_b when v(clk_out)=$&hi rise=1 td=$&tr_a
meas tran tf_a when v(clk_out)=$&hi fall=2 td=$&tset
meas tran tf_b when v(clk_out)=$&lo fall=1 td=$&tf_a
meas tran m_r1 when v(clk_mmd)=$&mid rise=1 td=$&tset
meas tran m_f1 when v(clk_mmd)=$&mid fall=1 td=$&m_r1
meas tran i_vdd_a avg i(Vdd) from=$&tset to=69e-9
let f_ghz = 8/(t_r9 - t_r1)/1e9
let duty_pct = 100*(t_f1 - t_r1)*f_ghz*1e9
let rise_ps = 1e12*(tr_b - tr_a)
let fall_ps = 1e12*(tf_b - tf_a)
let duty_mmd_pct = 100*(m_f1 - m_r1)*f_ghz*1e9
let i_vdd_ua = -1e6*i_vdd_a

* RUNT CHECK OVER THE ENABLE TOGGLES
* every pulse that crosses 20% of vdd must reach 80%, and its width above vdd/2 is kept
let k = 1
let runts = 0
let narrow = 0
let wmin = 1
while k < 60
  meas tran ta when v(clk_out)=$&lo rise=$&k td=69.5e-9
  if ta > 82e-9
    break
  end
  meas tran te when v(clk_out)=$&lo fall=1 td=$&ta
  meas tran tmax max v(clk_out) from=$&ta to=$&te
  meas tran tb when v(clk_out)=$&mid rise=1 td=$&ta
  meas tran tc when v(clk_out)=$&mid fall=1 td=$&ta
  let w = 0
  if tb < te
    let w = (tc - tb)*f_ghz*1e9
  end
  if tmax < hi
    let runts = runts + 1
  end
  if w < wmin
    let wmin = w
  end
  if w < 0.4
    let narrow = narrow + 1
  end
  let k = k + 1
end
let pulses = k - 1
let pulse_min_pct = 100*wmin
echo "f_ghz = $&f_ghz"
echo "duty_pct = $&duty_pct"
echo "duty_mmd_pct = $&duty_mmd_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_vdd_ua = $&i_vdd_ua"
echo "gated_pulses = $&pulses"
echo "runt_pulses = $&runts"
echo "narrow_pulses = $&narrow"
echo "pulse_min_pct = $&pulse_min_pct"
.endc
.end
