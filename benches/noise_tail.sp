pumice-tile ring tail current noise from the oscillator's reference, V-to-I and tail mirror, ring held at its mean tail voltage
.include corner.spice
.include tail.spice

.param vtune=0.30
.param vrs=0.10
.param hold=0

* INPUTS
* vtune, vc_mid and ibias come from the filter and the bias block, whose noise has sources of its own
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ibias {10u/rspread}
Vmid vc_mid 0 0.3
Vtn vtune 0 {vtune}
Vhold hold 0 {hold}

* RING TAIL HELD
Vsense vrs 0 dc {vrs} ac 1
Hsense sense 0 Vsense 1

* ngspice 45 stops .noise under option KLU ("not (yet) supported"), so the Sparse solver is named
* here although it is this build's default
.options sparse
.control
op
let i_sense = i(Vsense)
let v_dn = v(dn)
let v_gc = v(gc)
let v_pt = v(pt)
let v_wm = v(wm)
let v_f3 = v(f3)
print i_sense v_dn v_gc v_pt v_wm v_f3
noise v(sense) Vsense dec 20 1k 10G
wrdata tail_noise.txt noise1.onoise_spectrum
echo pumice run finished
.endc
.end
