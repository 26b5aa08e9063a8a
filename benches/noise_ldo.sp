pumice-tile regulator output noise with its bias and reference from the bias block, ring current as load
.include corner.spice
.include cells.spice

.param iload=0.3m

* SUPPLIES AND BIAS
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Iref vdd iref {10u/rspread}
Ven ena 0 {vdd}
Ren ena en 1k
Vst sta 0 {vdd}
Rst sta rc_start 1k
Rck vss ref_clk 1k
Cmv vc_mid_vco vss {1f*wireload}
Xbias iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias
Nrcp ib_cp ib_cp vss vss nmos_lvt l=42n nfin=3
Nrvco ib_vco ib_vco vss vss nmos_lvt l=42n nfin=3
Cw1 ib_ldo vss {1f*wireload}
Cw2 vref_ldo vss {1f*wireload}

* REGULATOR AND RING LOAD
Xldo vref_ldo ib_ldo en vreg vdd vss ldo
Iload vreg vss {iload}
Cw3 vreg vss {1f*wireload}

* ngspice 45 stops .noise under option KLU ("not (yet) supported"), so the Sparse solver is named
* here although it is this build's default
.options sparse
.control
op
print v(vreg)
noise v(vreg) Vdd dec 20 1k 10G
setplot noise1
wrdata ldo_noise.txt onoise_spectrum
echo pumice run finished
.endc
.end
