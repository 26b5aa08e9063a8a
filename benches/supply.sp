pumice-tile supply ripple, bias, regulator, oscillator and output buffer
.include corner.spice
.include cells.spice

.param band=7
.param vtune=0.30
.param ripple=20m
.param fripple=50meg
.param tripple=60n

.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

* SUPPLY WITH RIPPLE FROM 60 NS, AFTER THE OSCILLATOR'S REFERENCE HAS SETTLED
vdd vdd 0 sin({vdd} {ripple} {fripple} {tripple})
iref vdd iref {10u/rspread}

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
xbias iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vdd 0 bias
xldo vref_ldo ib_ldo en_ldo vreg vdd 0 ldo
xvco vtune band0 band1 band2 ref_clk vc_mid ib_vco ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd 0 vco
xout ph0 phb0 en_clk clk_out clk_mmd vreg vdd 0 outbuf

* LOADS: THE PUMP'S BIAS INPUT, THE TILE'S CLOCK ROOT AND THE DIVIDER'S FIRST CELL
ncp ib_cp ib_cp 0 0 nmos_lvt l=21n nfin=4
cclk clk_out 0 30f
cmmd clk_mmd 0 3f
cw1 vreg 0 {1f*wireload}
cw2 ph0 0 {1f*wireload}
cw3 phb0 0 {1f*wireload}
cw4 vtune 0 {1f*wireload}

.options method=trap
.save v(clk_out) v(vreg)

.control
tran 4p 100n
wrdata supply.txt v(clk_out) v(vreg)
echo pumice run finished
.endc
.end
