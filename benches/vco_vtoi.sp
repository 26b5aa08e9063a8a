* vco_vtoi: the V-to-I pole that the ring's tail current sees, after a 50 mV step of vtune
.include corner.spice
.include cells.spice

.param band=4
.param tsettle=96n
.param thold=60n
.param tstep=5p
.param vfrom=0.30
.param vto=0.35

* The reference is checked over two 10 ns windows before the step, and the run fails unless it moved less
* than 1 mV between them. vtune then steps from vfrom to vto with a 20 ps edge through 100 ohm, so the
* pole is the V-to-I's own, and is held for thold. The ring's tail current i(Vreg) is what the loop sees
* (the buffer load runs from its own source), not the mirror gate xvco.dn, whose raw waveform carries the
* ring's ripple. pumice/filter_bench.py integrates the current between the ring's edges, takes its levels
* over whole reference cycles, fails the run unless the current held steady over the reference cycle before
* the step and the last one, and gives the pole from the current's mean delay; v(xvco.dn) is written beside
* it for comparison. The model bench runs the step at the bottom, middle and top of the control range
* (0.15 to 0.20, 0.30 to 0.35 and 0.40 to 0.45 V). Before the step the current still drifts by 2.7% of the
* bottom step a reference cycle at 64 ns at ff, hence tsettle 96 ns. After it the current keeps a slow tail
* that the mean delay counts: at ss the top step's pole reads 139, 124, 119 and 116 MHz for a thold of 28,
* 40, 60 and 90 ns, so thold is 60 ns.

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Vregl vregl 0 0.5
Vss vss 0 0
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k

* CONTROL STEP
Vtn tune_src 0 pwl(0 {vfrom} {tsettle} {vfrom} {tsettle+20p} {vto})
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
Npla la ph0 vregl vregl pmos_lvt l=21n nfin=4
Nlb lb phb0 vss vss nmos_lvt l=21n nfin=4
Nplb lb phb0 vregl vregl pmos_lvt l=21n nfin=4
Cwa ph0 0 {1f*wireload}
Cwb phb0 0 {1f*wireload}

.options method=trap
.csparam step={tstep}
.csparam stop={tsettle+thold}
.csparam tset={tsettle}

.control
save i(Vreg) v(ph0) v(phb0) v(vtune) v(xvco.dn) v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)
tran $&step $&stop 0 $&step

* REFERENCE CHECK: TWO 10 NS WINDOWS BEFORE THE STEP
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
  wrdata vtoi.txt i(Vreg) v(ph0) v(phb0) v(vtune) v(xvco.dn)
  let step_at_ns = 1e9*tset
  echo "step_at_ns = $&step_at_ns"
  echo pumice run finished
else
  echo "reference not settled before the step, so no pole is taken"
end
.endc
.end
