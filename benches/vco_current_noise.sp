pumice-tile vco_current tail noise: .noise of the ring's tail copy at a held control voltage, ibias from the bias block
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
Vtail tail 0 dc {vtail} ac 1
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

* CURRENT NOISE AS VOLTAGES, 1 V PER A
Htotal n_total 0 Vtail 1
Hfixed n_fixed 0 Vsfix 1
Htuning n_tuning 0 Vstun 1

* The bias block's self-biased core starts near its working point, as in the oscillator's tail noise deck
.nodeset v(xbias.nb)=0.34 v(xbias.nc)=0.11 v(xbias.nm)=0.11 v(xbias.xr)=0.28 v(xbias.pb)=0.41
+ v(xbias.pd)={vdd-0.1} v(xbias.vcp)=0.31

* ngspice 45 stops .noise under option KLU, so the Sparse solver is named here
.options sparse
.control
op
let i_total = -i(Vtail)
let i_fixed = i(Vsfix)
let i_tuning = i(Vstun)
echo "i_total = $&i_total"
echo "i_fixed = $&i_fixed"
echo "i_tuning = $&i_tuning"

* One frequency a run, so each density is read at its own point. The run's frequency is checked, since a
* noise run that stops leaves the previous plot current.
foreach f 300e3 1e6 3e6 10e6
  noise v(n_total) Vtail dec 1 $f $f
  if abs(frequency/$f - 1) > 1e-6
    echo "ERROR: the total current's noise run did not end at $f Hz"
  end
  let density = onoise_spectrum
  echo "noise_total_$f = $&density"
  destroy all
  noise v(n_fixed) Vtail dec 1 $f $f
  if abs(frequency/$f - 1) > 1e-6
    echo "ERROR: the fixed group's noise run did not end at $f Hz"
  end
  let density = onoise_spectrum
  echo "noise_fixed_$f = $&density"
  destroy all
  noise v(n_tuning) Vtail dec 1 $f $f
  if abs(frequency/$f - 1) > 1e-6
    echo "ERROR: the tuning group's noise run did not end at $f Hz"
  end
  let density = onoise_spectrum
  echo "noise_tuning_$f = $&density"
  destroy all
end

* The whole tail's spectrum over the jitter row's band, for the bench's forecast
noise v(n_total) Vtail dec 20 10e3 100e6
* the spectrum is the plot before the integrated noise
setplot previous
if abs(frequency[length(frequency) - 1]/100e6 - 1) > 1e-6
  echo "ERROR: the tail's spectrum did not end at 100 MHz"
end
wrdata tail_noise.txt onoise_spectrum
echo pumice run finished
.endc
.end
