* loop_filter_ac: transimpedance vtune per ampere of pump current at one ctrim code, 0.2, 10 and 50 MHz
.include corner.spice
.include cells.spice

.param ctrim=2
.param vctrl_dc=0.3

* The filter alone, as the netlist draws it, driven by an AC current into vctrl. The 1 Gohm from a 0.3 V
* source stands in for the pump's output resistance and sets the operating point of the switches. The
* ctrim bits come from the code through 1 kohm. pumice/filter_bench.py compares the printed real and
* imaginary parts with the model's impedance at the same frequencies, and takes each slice switch's
* resistance from its conductance at the operating point.

* SUPPLY, BIAS AND TRIM BITS
Vdd vdd 0 {vdd}
Vbias bias 0 {vctrl_dc}
Vt0 t0_src 0 {vdd*(ctrim - 2*floor(ctrim/2))}
Vt1 t1_src 0 {vdd*(floor(ctrim/2) - 2*floor(ctrim/4))}
Vt2 t2_src 0 {vdd*floor(ctrim/4)}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k

* PUMP CURRENT INTO VCTRL
Rb bias vctrl 1g
Ipump 0 vctrl dc 0 ac 1

* FILTER
Xf vctrl vtune t0 t1 t2 0 loop_filter

.control
op
* Each slice switch's channel conductance at the operating point, closed or open: pumice/filter_bench.py
* rewrites this list with the switches that its netlist reader finds
foreach sw nc1s0 nc1s1 nc1s2 nc2s0 nc2s1 nc2s2 nc3s0 nc3s1 nc3s2
  let g = @n.xf.{$sw}[gds]
  echo "gds_$sw = $&g"
end
foreach freq 2e5 1e7 5e7
  ac lin 1 $freq $freq
  let zr = real(v(vtune))
  let zi = imag(v(vtune))
  echo "zr_$freq = $&zr"
  echo "zi_$freq = $&zi"
end
echo pumice run finished
.endc
.end
