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

* An open trim slice's plates are held only by its off switches' leakage, which gives the operating point no
* path to solve at ff and -40 C. A noiseless 1 Tohm from each slice's plate to vdd gives it one. Across an
* on slice it draws 0.7 pA. At ss with every slice open (code 0) it moves the spectrum by 0.05% at 10 kHz, the
* jitter band's lower end, and by 1.2% at 1 kHz; with every slice on (code 7) it moves nothing
Rp10 x1.c1_b0 vdd 1T noisy=0
Rp11 x1.c1_b1 vdd 1T noisy=0
Rp12 x1.c1_b2 vdd 1T noisy=0
Rp20 x1.c2_b0 vdd 1T noisy=0
Rp21 x1.c2_b1 vdd 1T noisy=0
Rp22 x1.c2_b2 vdd 1T noisy=0
Rp30 x1.c3_b0 vdd 1T noisy=0
Rp31 x1.c3_b1 vdd 1T noisy=0
Rp32 x1.c3_b2 vdd 1T noisy=0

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
