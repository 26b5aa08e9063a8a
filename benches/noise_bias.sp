pumice-tile bias noise into the oscillator, vc_mid_vco voltage and ib_vco current
.include corner.spice
.include cells.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Iref vdd iref {10u/rspread}
Ven ena 0 {vdd}
Ren ena en 1k
Vst sta 0 {vdd}
Rst sta rc_start 1k
Rck vss ref_clk 1k

* RECEIVING DIODES, THE OSCILLATOR'S CURRENT SENSED
Nrcp ib_cp ib_cp vss vss nmos_lvt l=42n nfin=3
Nrldo ib_ldo ib_ldo vss vss nmos_lvt l=42n nfin=3
Vsvco ib_vco rvco 0
Hsense sense 0 Vsvco 1
Nrvco rvco rvco vss vss nmos_lvt l=42n nfin=4
Cl3 vc_mid vss {1f*wireload}
Cl8 vc_mid_vco vss {1f*wireload}
Cl1 vref_ldo vss {1f*wireload}

X1 iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias

* ngspice 45 stops .noise under option KLU ("not (yet) supported"), so the Sparse solver is named
* here although it is this build's default
.options sparse
.control
op
print v(vc_mid_vco) i(Vsvco)
noise v(vc_mid_vco) Vdd dec 20 1k 10G
setplot noise1
wrdata vc_mid_noise.txt onoise_spectrum

noise v(sense) Vdd dec 20 1k 10G
setplot noise3
wrdata ib_vco_noise.txt onoise_spectrum
echo pumice run finished
.endc
.end
