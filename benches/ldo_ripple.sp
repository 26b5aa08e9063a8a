ldo ripple: 20 mV peak at 50 MHz on vdd, 6 mA load
.include corner.spice
.include cells.spice

.param ripple_v=0.02
.param ripple_hz=50meg
.param iload=6m

Vdd vdd 0 sin({vdd} {ripple_v} {ripple_hz})

* REFERENCE, BIAS AND ENABLE
Vref ref 0 0.25
Rref ref vref_ldo 10k
Cwref vref_ldo 0 {1f*wireload}
Ibias vdd ibias {10u/rspread}
Ren vdd en 1k

* REGULATOR AND LOAD
X1 vref_ldo ibias en vreg vdd 0 ldo
Iload vreg 0 {iload}
Cwreg vreg 0 {1f*wireload}

.options method=trap

.control
tran 10p 100n 0 10p
* last two ripple cycles
meas tran vreg_max max v(vreg) from=60n to=100n
meas tran vreg_min min v(vreg) from=60n to=100n
meas tran vreg_avg avg v(vreg) from=60n to=100n
let ripple_mv = 1e3*(vreg_max - vreg_min)/2
let vreg_v = vreg_avg
echo "vreg_v = $&vreg_v"
echo "ripple_mv = $&ripple_mv"
let rejection_db = 20*log10(1e3*0.02/ripple_mv)
echo "ripple_rejection_db = $&rejection_db"
.endc
.end
