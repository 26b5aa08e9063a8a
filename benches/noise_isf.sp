pumice-tile ring impulse sensitivity, charge kicks into ph0 against an unkicked run of the same deck
.include corner.spice
.include cells.spice
.include preset.spice

.param band=6
.param vtune=0.30
.param kick_volts=5              $ 0 in the reference run
.param kick_count=30
.param kick_start=35n
.param kick_spacing=0.92n
.param kick_stop=64n
.param tstep=1.5p

* Each kick is a 20 ps trapezoid of kick_volts through 100 kohm, about 1 fC; its exact charge is read
* from i(Vkick) against the reference run, since the node moves under it
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 {vtune}
Rtn tune_src vtune 10k

* REFERENCE CLOCK AND BAND CODE
Vclk clk_src 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rclk clk_src ref_clk 1k
Vb0 b0_src 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Rb0 b0_src band0 1k
Rb1 b1_src band1 1k
Rb2 b2_src band2 1k

* OSCILLATOR AND OUTPUT BUFFER INPUT LOAD
Xvco vtune band0 band1 band2 ref_clk vc_mid ibias ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vreg vdd vss vco
Vss vss 0 0
Nla la ph0 vss vss nmos_lvt l=21n nfin=4
Npla la ph0 vreg vreg pmos_lvt l=21n nfin=4
Nlb lb phb0 vss vss nmos_lvt l=21n nfin=4
Nplb lb phb0 vreg vreg pmos_lvt l=21n nfin=4
Cwa ph0 0 {1f*wireload}
Cwb phb0 0 {1f*wireload}

* START-UP KICK
* Pulls ph0 low and phb0 high at 1 ns, so the ring cannot settle in its state with ph0 = phb0
Vst st 0 pulse(0 5 1n 10p 10p 100p 1)
Rsta st phb0 20k
Vstb stb 0 pulse(0 -5 1n 10p 10p 100p 1)
Rstb stb ph0 20k

* CHARGE KICKS
Vkick kick 0 pulse(0 {kick_volts} {kick_start} 10p 10p 10p {kick_spacing} {kick_count})
Rkick kick ph0 100k

.options method=trap
.csparam step={tstep}
.csparam stop={kick_stop}
.csparam first={kick_stop - 20n}
.csparam middle={kick_stop - 10n}
.csparam kicks={kick_start}

.control
tran $&step $&stop 0 $&step
meas tran xs_first avg v(xvco.xs) from=$&first to=$&middle
meas tran xs_second avg v(xvco.xs) from=$&middle to=$&stop
meas tran f3_first avg v(xvco.f3) from=$&first to=$&middle
meas tran f3_second avg v(xvco.f3) from=$&middle to=$&stop
meas tran swing_pp pp v(ph0) from=$&kicks to=$&stop
meas tran i_vreg_a avg i(Vreg) from=$&kicks to=$&stop
echo xs_first = $&xs_first
echo xs_second = $&xs_second
echo f3_first = $&f3_first
echo f3_second = $&f3_second
echo swing_pp = $&swing_pp
echo i_vreg_a = $&i_vreg_a
wrdata isf.txt v(ph0) v(phb0) i(Vkick) v(ph3) v(phb3) v(xvco.vrs) v(xvco.dn) v(vreg) v(xvco.f3) v(xvco.pt) v(xvco.wm) v(xvco.gc) v(xvco.hold) v(xvco.hs)
echo pumice run finished
.endc
.end
