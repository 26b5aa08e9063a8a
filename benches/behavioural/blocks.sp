* Behavioural stand-ins with the ports of the transistor cells, for closing the loop before the cells exist
* Bridge outputs leave through 300 ohm, so transistor blocks see real edges rather than an ideal source

.param beh_nint=13

* BIAS
.subckt bias iref ref_clk en rc_start rc_done ib_cp ib_ldo ib_vco vref_ldo vc_lo vc_mid vc_hi vc_mid_vco vdd vss
vin iref vss 0.3
icp vdd ib_cp 10u
ildo vdd ib_ldo 10u
ivco vdd ib_vco 10u
vref vref_ldo vss 0.25
vlo vc_lo vss 0.20
vmid vc_mid vss 0.30
vhi vc_hi vss 0.40
vmidf vc_mid_vco vss 0.30
rdone rc_done vss 1meg
.ends bias

* REGULATOR
.subckt ldo vref_ldo ibias en vreg vdd vss
vin ibias vss 0.3
ereg vreg vss vref_ldo vss 2
.ends ldo

* OSCILLATOR: one band, 3.3 GHz at 0.30 V, span 1.3 over 0.3 V
.subckt vco vtune band0 band1 band2 ref_clk vc_mid ibias ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd vss
vin ibias vss 0.3
aosc vtune osc vcosc
.model vcosc d_osc(cntl_array=[0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7]
+ freq_array=[2.5385e+09 2.6519e+09 2.7705e+09 2.8943e+09 3.0237e+09 3.1588e+09 3.3000e+09 3.4475e+09
+ 3.6016e+09 3.7626e+09 3.9308e+09 4.1065e+09 4.2900e+09 4.4818e+09 4.6821e+09]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ainv osc oscb inv0
.model inv0 d_inverter(rise_delay=1p fall_delay=1p)
adac [osc oscb] [ph0_drive phb0_drive] dacreg
rph0 ph0_drive ph0 300
rphb0 phb0_drive phb0 300
.model dacreg dac_bridge(out_low=0 out_high=0.5 t_rise=15p t_fall=15p)
.ends vco

* OUTPUT BUFFER
.subckt outbuf ph phb en clk_out clk_mmd vreg vdd vss
aadc [ph] [d] adcreg
.model adcreg adc_bridge(in_low=0.24 in_high=0.26 rise_delay=1p fall_delay=1p)
adac [d d] [out_drive mmd_drive] dacvdd
rout out_drive clk_out 300
rmmd mmd_drive clk_mmd 300
.model dacvdd dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.ends outbuf

* DIVIDER: fixed modulus beh_nint
.subckt mmd clk_in p0 p1 p2 p3 p4 div_clk modout vdd vss
aadc [clk_in] [c] adcvdd
.model adcvdd adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
adiv c d divn
.model divn d_fdiv(div_factor={beh_nint} high_cycles=2 i_count=0 rise_delay=5p fall_delay=5p)
adac [d d] [div_drive mod_drive] dacvdd2
rdiv div_drive div_clk 300
rmod mod_drive modout 300
.model dacvdd2 dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.ends mmd

* PHASE DETECTOR: tri-state with 60 ps reset delay
.subckt pfd ref div up upb dn dnb vdd vss
aadc [ref div] [r d] adcp
.model adcp adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
aone one pu
.model pu d_pullup(load=0)
azero zero pd
.model pd d_pulldown(load=0)
aup one r zero rst u ub dffp
adn one d zero rst n nb dffp
.model dffp d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
arst [u n] rst andp
.model andp d_and(rise_delay=60p fall_delay=10p)
adac [u ub n nb] [up_drive upb_drive dn_drive dnb_drive] dacp
rup up_drive up 300
rupb upb_drive upb 300
rdn dn_drive dn 300
rdnb dnb_drive dnb 300
.model dacp dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.ends pfd

* CHARGE PUMP: 20 uA at code 8, 2.5:1 over the trim range
.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 force0 force1 vc_lo vc_mid vc_hi ibias vctrl vdd vss
vin ibias vss 0.3
bcp vss vctrl i=11.11u*(1+0.1*(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3))/0.7)*(v(up)-v(dn))/0.7
.ends cp

* LOOP FILTER: nominal values, no trim
.subckt loop_filter vctrl vtune ctrim0 ctrim1 ctrim2 vdd vss
c1 vctrl vss 0.5p
r2 vctrl z 7k
c2 z vss 20p
r3 vctrl vtune 10k
c3 vtune vss 0.2p
.ends loop_filter
