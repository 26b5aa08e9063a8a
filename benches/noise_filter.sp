pumice-tile loop filter resistor and switch noise at vtune, pump idle
.include corner.spice
.include cells.spice

.param ctrim=2
.param vctrl=0.30

* TRIM CODE
Vc0 c0 0 {vdd*(floor(ctrim/1)-2*floor(ctrim/2))}
Rc0 c0 ctrim0 1k
Vc1 c1 0 {vdd*(floor(ctrim/2)-2*floor(ctrim/4))}
Rc1 c1 ctrim1 1k
Vc2 c2 0 {vdd*(floor(ctrim/4)-2*floor(ctrim/8))}
Rc2 c2 ctrim2 1k

* The idle pump's output resistance is far above the filter's, so vctrl is left open for noise and given
* its DC level through a noiseless 1 Tohm
Vdc dc 0 dc {vctrl} ac 1
Rdc dc vctrl 1T noisy=0
Cwv vctrl 0 {1f*wireload}
Cwt vtune 0 {1f*wireload}
Vss vss 0 0
Vdd vdd 0 {vdd}

X1 vctrl vtune ctrim0 ctrim1 ctrim2 vdd vss loop_filter

* ngspice 45 stops .noise under option KLU ("not (yet) supported"), so the Sparse solver is named
* here although it is this build's default
.options sparse
.control
noise v(vtune) Vdc dec 20 1k 10G
setplot noise1
wrdata filter_noise.txt onoise_spectrum
echo pumice run finished
.endc
.end
