loop_filter ac: transimpedance and vctrl impedance at trim codes 0, 2 and 7
.include corner.spice
.include cells.spice

.param vctrl_dc=0.3

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vbias bias 0 {vctrl_dc}

* TRIM BITS THROUGH 1K
Vlow low 0 0
R00 low t00 1k
R01 low t01 1k
R02 low t02 1k
R20 low t20 1k
R21 vdd t21 1k
R22 low t22 1k
R70 vdd t70 1k
R71 vdd t71 1k
R72 vdd t72 1k

* PUMP CURRENT INTO VCTRL
* The 1 Gohm stands in for the pump's output resistance and sets the DC point.
Rb0 bias vctrl0 1g
Rb2 bias vctrl2 1g
Rb7 bias vctrl7 1g
I0 0 vctrl0 dc 0 ac 1
I2 0 vctrl2 dc 0 ac 1
I7 0 vctrl7 dc 0 ac 1

* FILTERS AND PORT WIRES
X0 vctrl0 vtune0 t00 t01 t02 0 loop_filter
X2 vctrl2 vtune2 t20 t21 t22 0 loop_filter
X7 vctrl7 vtune7 t70 t71 t72 0 loop_filter
Cwc0 vctrl0 0 {1f*wireload}
Cwc2 vctrl2 0 {1f*wireload}
Cwc7 vctrl7 0 {1f*wireload}
Cwt0 vtune0 0 {1f*wireload}
Cwt2 vtune2 0 {1f*wireload}
Cwt7 vtune7 0 {1f*wireload}

.options method=trap
.ac dec 20 10k 1g

.control
run

* Fit jw*Ctot*Zt = (1 + s*a)/(1 + s*b1 + s^2*b2) at 10 and 50 MHz, with Ctot from 200 kHz.
* Zt is vtune per ampere, so the nodes are read directly.
let f0 = 2e5
let f1 = 1e7
let f2 = 5e7
foreach code 0 2 7
  meas ac zr0 find vr(vtune$code) at=2e5
  meas ac zi0 find vi(vtune$code) at=2e5
  meas ac zr1 find vr(vtune$code) at=1e7
  meas ac zi1 find vi(vtune$code) at=1e7
  meas ac zr2 find vr(vtune$code) at=5e7
  meas ac zi2 find vi(vtune$code) at=5e7
  meas ac zin_mag find vm(vctrl$code) at=5e6
  let w0 = 2*pi*f0
  let w1 = 2*pi*f1
  let w2 = 2*pi*f2

  * Ctot from the low-frequency point, corrected for the zero
  let ymag = w0*sqrt(zr0^2 + zi0^2)
  let tanz = -zr0/zi0
  let ctot = sqrt(1 + tanz^2)/ymag

  * real parts give b1 and b2, the imaginary part at f1 gives a
  let hr1 = -ctot*w1*zi1
  let hi1 = ctot*w1*zr1
  let hr2 = -ctot*w2*zi2
  let hi2 = ctot*w2*zr2
  let m11 = -w1*hi1
  let m12 = -w1*w1*hr1
  let m21 = -w2*hi2
  let m22 = -w2*w2*hr2
  let r1 = 1 - hr1
  let r2 = 1 - hr2
  let det = m11*m22 - m12*m21
  let b1 = (r1*m22 - m12*r2)/det
  let b2 = (m11*r2 - m21*r1)/det
  let a = (hi1*(1 - w1*w1*b2) + w1*hr1*b1)/w1
  let disc = b1*b1 - 4*b2
  let fz_mhz = 1e-6/(2*pi*a)
  let fp_low_mhz = 1e-6*(b1 - sqrt(disc))/(4*pi*b2)
  let fp_high_mhz = 1e-6*(b1 + sqrt(disc))/(4*pi*b2)
  let ctot_pf = 1e12*ctot
  let zin_5mhz_kohm = 1e-3*zin_mag

  echo "ctot_pf_code$code = $&ctot_pf"
  echo "fz_mhz_code$code = $&fz_mhz"
  echo "fp_low_mhz_code$code = $&fp_low_mhz"
  echo "fp_high_mhz_code$code = $&fp_high_mhz"
  echo "zin_5mhz_kohm_code$code = $&zin_5mhz_kohm"
end
.endc
.end
