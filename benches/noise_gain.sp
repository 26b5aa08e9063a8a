pumice-tile ring frequency against small steps of vtune, vreg and the tail current, and the settled reference
.include corner.spice
.include cells.spice

.param band=6
.param vtune=0.30
.param tstep=6p
.param dvtune=10m
.param dvreg=10m
.param ditail=5u
.param settle=140n              $ the reference takes about 120 ns at ss from the operating point

* A step every 24 ns from settle, each measured over 30 cycles from 14 ns after it. The window after the
* vreg step returns must read f_base again, which shows that the tail step starts from a settled ring
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 pwl(0 0.5 {settle+24n} 0.5 {settle+24.05n} {0.5 + dvreg} {settle+48n} {0.5 + dvreg} {settle+48.05n} 0.5)
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
* The tail step draws current from the ring's tail node beside its mirror, as the mirror's own noise does
Itail xvco.vrs 0 pwl(0 0 {settle+72n} 0 {settle+72.05n} {ditail})
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 pwl(0 {vtune} {settle} {vtune} {settle+0.05n} {vtune + dvtune} {settle+24n} {vtune + dvtune} {settle+24.05n} {vtune})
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
* Pulls ph0 low and phb0 high at 30 ns, after the tail is up, so the ring leaves its state with ph0 = phb0
Vst st 0 pulse(0 5 30n 10p 10p 100p 1)
Rsta st phb0 20k
Vstb stb 0 pulse(0 -5 30n 10p 10p 100p 1)
Rstb stb ph0 20k

.options method=trap
.csparam step={tstep}
.csparam stop={settle+98n}
.csparam w0={settle-22n}
.csparam w1={settle-12n}
.csparam w2={settle-2n}
.csparam w3={settle-4n}
.csparam w4={settle-14n}
.csparam t1={settle+14n}
.csparam t2={settle+38n}
.csparam t3={settle+62n}
.csparam t4={settle+86n}

.control
tran $&step $&stop 0 $&step

* SETTLED REFERENCE
meas tran xs_first avg v(xvco.xs) from=$&w0 to=$&w1
meas tran xs_second avg v(xvco.xs) from=$&w1 to=$&w2
meas tran f3_first avg v(xvco.f3) from=$&w0 to=$&w1
meas tran f3_second avg v(xvco.f3) from=$&w1 to=$&w2

* PRESETS FOR THE KICK RUNS
meas tran preset_xs avg v(xvco.xs) from=$&w3 to=$&w2
meas tran preset_f1 avg v(xvco.f1) from=$&w3 to=$&w2
meas tran preset_f2 avg v(xvco.f2) from=$&w3 to=$&w2
meas tran preset_f3 avg v(xvco.f3) from=$&w3 to=$&w2

* SWING AND RING CURRENT
meas tran swing_pp pp v(ph0) from=$&w1 to=$&w2
meas tran i_vreg_a avg i(Vreg) from=$&w4 to=$&w2

* FREQUENCY IN EACH WINDOW
meas tran ta0 when v(ph0)=v(phb0) rise=1 td=$&w4
meas tran tb0 when v(ph0)=v(phb0) rise=31 td=$&w4
meas tran ta1 when v(ph0)=v(phb0) rise=1 td=$&t1
meas tran tb1 when v(ph0)=v(phb0) rise=31 td=$&t1
meas tran ta2 when v(ph0)=v(phb0) rise=1 td=$&t2
meas tran tb2 when v(ph0)=v(phb0) rise=31 td=$&t2
meas tran ta3 when v(ph0)=v(phb0) rise=1 td=$&t3
meas tran tb3 when v(ph0)=v(phb0) rise=31 td=$&t3
meas tran ta4 when v(ph0)=v(phb0) rise=1 td=$&t4
meas tran tb4 when v(ph0)=v(phb0) rise=31 td=$&t4
let f_base = 30/(tb0 - ta0)
let f_vtune = 30/(tb1 - ta1)
let f_vreg = 30/(tb2 - ta2)
let f_rest = 30/(tb3 - ta3)
let f_tail = 30/(tb4 - ta4)
echo xs_first = $&xs_first
echo xs_second = $&xs_second
echo f3_first = $&f3_first
echo f3_second = $&f3_second
echo preset_xs = $&preset_xs
echo preset_f1 = $&preset_f1
echo preset_f2 = $&preset_f2
echo preset_f3 = $&preset_f3
echo swing_pp = $&swing_pp
echo i_vreg_a = $&i_vreg_a
echo f_base = $&f_base
echo f_vtune = $&f_vtune
echo f_vreg = $&f_vreg
echo f_rest = $&f_rest
echo f_tail = $&f_tail
echo pumice run finished
.endc
.end
