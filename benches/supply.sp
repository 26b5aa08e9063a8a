pumice-tile supply ripple, bias, regulator, oscillator and output buffer
.include corner.spice
.include cells.spice

.param band=7
.param vtune=0.30
.param ripple=20m
.param fripple=50meg
.param tripple=60n
.param ripple_bias=1
.param ripple_ldo=1
.param ripple_vco=1
.param ripple_out=1

.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

* SUPPLIES, EACH BLOCK ON ITS OWN PIN
* The ripple starts once the oscillator's reference has settled; the bench checks that it has.
* Each supply states its dc value. At ff the oscillator's operating point needs ngspice's source stepping,
* which failed on these sin sources until they had one.
vdd_bias vdd_bias 0 dc {vdd} sin({vdd} {ripple*ripple_bias} {fripple} {tripple})
vdd_ldo vdd_ldo 0 dc {vdd} sin({vdd} {ripple*ripple_ldo} {fripple} {tripple})
vdd_vco vdd_vco 0 dc {vdd} sin({vdd} {ripple*ripple_vco} {fripple} {tripple})
vdd_out vdd_out 0 dc {vdd} sin({vdd} {ripple*ripple_out} {fripple} {tripple})
iref vdd_bias iref {10u/rspread}

* REFERENCE CLOCK, CONTROLS AND CONTROL VOLTAGE
vref refsrc 0 pulse(0 {vdd} 0.5n 20p 20p {2n-20p} 4n)
rref refsrc ref_clk 200
ven en_src 0 {vdd}
ren_bias en_src en 1k
ren_ldo en_src en_ldo 1k
ren_clk en_src en_clk 1k
vrc rc_start 0 0
vb0 b0s 0 {vdd*bit(band,0)}
vb1 b1s 0 {vdd*bit(band,1)}
vb2 b2s 0 {vdd*bit(band,2)}
rb0 b0s band0 1k
rb1 b1s band1 1k
rb2 b2s band2 1k
vtn tune_src 0 {vtune}
rtn tune_src vtune 10k

* BLOCKS
xbias iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd_bias 0 bias
xldo vref_ldo ib_ldo en_ldo vreg vdd_ldo 0 ldo
xvco vtune band0 band1 band2 ref_clk vc_mid_vco ib_vco ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd_vco 0 vco
xout ph0 phb0 en_clk clk_out clk_mmd vreg vdd_out 0 outbuf

* LOADS: THE PUMP'S BIAS INPUT AND FORCE BUFFER, THE TILE'S CLOCK ROOT AND THE DIVIDER'S FIRST CELL
ncp ib_cp ib_cp 0 0 nmos_lvt l=21n nfin=4
cclk clk_out 0 30f
cmmd clk_mmd 0 3f
cw1 vreg 0 {1f*wireload}
cw2 ph0 0 {1f*wireload}
cw3 phb0 0 {1f*wireload}
cw4 vtune 0 {1f*wireload}
cw5 vref_ldo 0 {1f*wireload}
cw6 vc_mid_vco 0 {1f*wireload}
cw7 vc_lo 0 {1f*wireload}
cw8 vc_mid 0 {1f*wireload}
cw9 vc_hi 0 {1f*wireload}
cw10 ib_vco 0 {1f*wireload}
cw11 ib_ldo 0 {1f*wireload}
cw12 ib_cp 0 {1f*wireload}

* A 3 ps step, finer than 50 steps of the ring's cycle (4.8 ps for band 7 at 4.151 GHz, vtune 0.15 V, at tt),
* because at 4 and 5 ps the fitted deviation moved by more than the control run's floor (failure note
* "Supply bench's fitted deviation moves at a 4 or 5 ps step").
* supply_deck in pumice/supply_bench.py writes the band, vtune and this tran line again, the 3 ps step included.
.options method=trap
.save v(ph0) v(phb0) v(vreg) v(vref_ldo) v(vc_mid_vco) v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)

.control
tran 3p 160n 35n
wrdata supply.txt v(ph0) v(phb0) v(vreg) v(vref_ldo) v(vc_mid_vco) v(xvco.xs) v(xvco.f1) v(xvco.f2) v(xvco.f3)
echo pumice run finished
.endc
.end
