pumice-tile vco_current V-to-I sweep: the ring's tail copy over the control range, ibias from the bias block
.include corner.spice
.include cells.spice

.param vtune=0.30
.param code=2
.param vtail=0.125

.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vsc vdd vddc 0
Vss vss 0 0
Vtn vtune 0 {vtune}
Rhold vss hold 1k
Ec0 c0 0 vdd 0 {bit(code,0)}
Ec1 c1 0 vdd 0 {bit(code,1)}
Ec2 c2 0 vdd 0 {bit(code,2)}
Rc0 c0 rc0 1k
Rc1 c1 rc1 1k
Rc2 c2 rc2 1k
Iref vdd iref {10u/rspread}
Ven ena 0 {vdd}
Ren ena en 1k
Vst sta 0 {vdd}
Rst sta rc_start 1k
Rck vss ref_clk 1k

* BIAS BLOCK, ITS OSCILLATOR OUTPUT FEEDING IBIAS
Xbias iref ref_clk en rc_start rc_done ib_cp ib_ldo ibias vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss bias
Nrcp ib_cp ib_cp vss vss nmos_lvt l=42n nfin=3
Nrldo ib_ldo ib_ldo vss vss nmos_lvt l=42n nfin=3
Cw1 ibias vss {1f*wireload}
Cw2 vc_mid_vco vss {1f*wireload}
Cw3 vref_ldo vss {1f*wireload}

* CELL
Xdut vtune rc0 rc1 rc2 hold ibias gfix gtune vddc vss vco_current
Cw4 gfix vss {1f*wireload}
Cw5 gtune vss {1f*wireload}

* RING TAIL COPY, DRAINS HELD AT THE TAIL DRAIN VOLTAGE
Vtail tail 0 {vtail}
Vsfix tail dfix 0
Vstun tail dtun 0
Nf0 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf1 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf2 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf3 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf4 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf5 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf6 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf7 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf8 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nf9 dfix gfix vss vss nmos_lvt l=84n nfin=18
Nt0 dtun gtune vss vss nmos_lvt l=84n nfin=24
Nt1 dtun gtune vss vss nmos_lvt l=84n nfin=24
Nt2 dtun gtune vss vss nmos_lvt l=84n nfin=24
Nt3 dtun gtune vss vss nmos_lvt l=84n nfin=24

* The bias block's self-biased core starts near its working point, as in the oscillator's tail noise deck
.nodeset v(xbias.nb)=0.34 v(xbias.nc)=0.11 v(xbias.nm)=0.11 v(xbias.xr)=0.28 v(xbias.pb)=0.41
+ v(xbias.pd)={vdd-0.1} v(xbias.vcp)=0.31

.control
dc Vtn 0.15 0.45 0.05
let i_fixed = i(Vsfix)
let i_tuning = i(Vstun)
let i_tail = -i(Vtail)
let i_cell = i(Vsc)
wrdata vco_current_dc.txt i_fixed i_tuning i_tail i_cell
echo pumice run finished
.endc
.end
