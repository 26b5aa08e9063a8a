pumice-tile vco_current V-to-I step: the tuning group's current for a 10 mV step of vtune, ibias from the bias block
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
Vtn vtune 0 pwl(0 {vtune} 20n {vtune} 20.01n {vtune+0.01})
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

* 2 ps resolves a 100 MHz pole to 1% and any ringing of the cell's loops up to 10 GHz
.options method=trap
.control
tran 2p 100n 0 2p
let i_tuning = i(Vstun)
meas tran step_i0 find i_tuning at=19.9n
meas tran step_i1 find i_tuning at=99n
let target = step_i0 + 0.632*(step_i1 - step_i0)
meas tran step_t63 when i_tuning=target cross=1 td=20n
meas tran step_max max i_tuning from=20n to=99n
meas tran step_pp pp i_tuning from=80n to=100n
echo "step_i0 = $&step_i0"
echo "step_i1 = $&step_i1"
echo "step_t63 = $&step_t63"
echo "step_max = $&step_max"
echo "step_pp = $&step_pp"
echo pumice run finished
.endc
.end
