pumice-tile ring tail current noise from the bias block, the oscillator's reference, V-to-I and tail mirror, ring held at its mean tail voltage
.include corner.spice
.include cells.spice
.include tail.spice

.param vtune=0.30
.param vrs=0.10
.param hold=0
.param f3=0.25                  $ the running ring's mean gate voltage of its reference copy

* SUPPLIES AND CONTROL
* vtune comes from the loop filter, whose noise is a source of its own
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtn vtune 0 {vtune}
Vhold hold 0 {hold}
Iref vdd iref {10u/rspread}
Ven ena 0 {vdd}
Ren ena en 1k
Vst sta 0 {vdd}
Rst sta rc_start 1k
Rck vss ref_clk 1k

* BIAS BLOCK, FEEDING THE OSCILLATOR'S IBIAS AND VC_MID
Xbias iref ref_clk en rc_start rc_done ib_cp ib_ldo ibias vref_ldo vc_lo vc_mid_tap vc_hi vc_mid vdd vss bias
Nrcp ib_cp ib_cp vss vss nmos_lvt l=42n nfin=3
Nrldo ib_ldo ib_ldo vss vss nmos_lvt l=42n nfin=3
Cw1 ibias vss {1f*wireload}
Cw2 vc_mid vss {1f*wireload}
Cw3 vc_mid_tap vss {1f*wireload}
Cw4 vref_ldo vss {1f*wireload}

* RING TAIL HELD
Vsense vrs 0 dc {vrs} ac 1
Hsense sense 0 Vsense 1

* The bias block's self-biased core starts at its working point, not at its zero-current state: at ff
* one step of the search below lost its operating point (a singular matrix at the core's mirror NMRC). The
* values lie within 30 mV of the core's operating point at tt, ss and ff, and the spectrum at tt and ss is the
* same with them to 1e-7
.nodeset v(xbias.nb)=0.34 v(xbias.nc)=0.11 v(xbias.nm)=0.11 v(xbias.xr)=0.28 v(xbias.pb)=0.41
+ v(xbias.pd)={vdd-0.1} v(xbias.vcp)=0.31

* ngspice 45 stops .noise under option KLU ("not (yet) supported"), so the Sparse solver is named
* here although it is this build's default
.options sparse
.csparam f3_target={f3}
.control
* The switches do not discharge the capacitors fully in a half cycle, so the mean conductance is below
* C fref. Rsc is set by bisection until the reference copy's gate sits where it does in the running ring.
let r_ideal = @Rsc[resistance]
let r_low = 0.5*r_ideal
let r_high = 4*r_ideal
repeat 24
  let r_try = sqrt(r_low*r_high)
  alter Rsc = r_try
  op
  if v(f3) < $&f3_target
    let r_low = r_try
  else
    let r_high = r_try
  end
end
echo r_sc = $&r_try
echo r_ideal = $&r_ideal
let i_sense = i(Vsense)
let v_dn = v(dn)
let v_gc = v(gc)
let v_f3 = v(f3)
let v_ibias = v(ibias)
let v_mid = v(vc_mid)
print i_sense v_dn v_gc v_f3 v_ibias v_mid
noise v(sense) Vsense dec 20 1k 10G 1

* Every device's share is kept, so the bench can part the bias block's from the oscillator's. The spectrum
* is the plot before the integrated noise, whose number follows the bisection's.
setplot previous
set filetype=ascii
write tail_noise.raw all
echo pumice run finished
.endc
.end
