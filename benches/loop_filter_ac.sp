* loop_filter_ac: transimpedance vtune per ampere of pump current at one ctrim code, 0.2, 10 and 50 MHz
.include corner.spice
.include cells.spice

.param ctrim=2
.param vctrl_dc=0.3

* The filter alone, as the netlist draws it, driven by an AC current into vctrl. The 1 Gohm from a 0.3 V
* source stands in for the pump's output resistance and sets the operating point of the switches. The
* ctrim bits come from the code through 1 kohm. pumice/filter_bench.py compares the printed real and
* imaginary parts with the model's impedance at the same frequencies, and builds each slice's switch
* chain resistance from its devices' conductances at the operating point.

* An open slice's bottom plate and its chain's middle are held only by off devices, and at -40 C the
* operating point fails on them. rshunt (10 Gohm from every node to ground) gives them a DC path. The
* open chains then read a few Gohm, against 1 to 12 Mohm for the single NMOS switch, and the
* transimpedance does not see it at 0.2 MHz and above.
.options rshunt=1e10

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
Xf vctrl vtune t0 t1 t2 vdd 0 loop_filter

.control
op
* Channel conductance of every device in the slices' switch chains at the operating point, closed or
* open: pumice/filter_bench.py rewrites this list with the devices that its netlist reader finds
foreach sw nc1s0t nc1s0b nc1s0p nc1s1t nc1s1b nc1s1p nc1s2t nc1s2b nc1s2p nc2s0t nc2s0b nc2s0p nc2s1t nc2s1b nc2s1p nc2s2t nc2s2b nc2s2p nc3s0t nc3s0b nc3s0p nc3s1t nc3s1b nc3s1p nc3s2t nc3s2b nc3s2p
  let g = @n.xf.{$sw}[gds]
  let gm = @n.xf.{$sw}[gm]
  let gmbs = @n.xf.{$sw}[gmbs]
  echo "gds_$sw = $&g"
  echo "gm_$sw = $&gm"
  echo "gmbs_$sw = $&gmbs"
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
