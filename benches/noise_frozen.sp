pumice-tile device noise of one node's devices, frozen at one bias point, as a current into the held node
.include corner.spice
.include frozen.spice

* ngspice 45 stops .noise under option KLU ("not (yet) supported"), so the Sparse solver is named
* here although it is this build's default
.options sparse
.control
op
let i_sense = i(Vsense)
print i_sense
noise v(sense) Vsense dec 20 1k 10G
wrdata frozen_noise.txt noise1.onoise_spectrum
echo pumice run finished
.endc
.end
