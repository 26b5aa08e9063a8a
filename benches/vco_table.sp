pumice-tile oscillator table, one band, vtune 0.10 to 0.50 V in 50 mV steps
.include corner.spice
.include cells.spice

.param band=7
.param tstep={1e-12*min(4, floor(1e12/(60*1.7e9*1.12**band)))}

* Control voltage steps every 14 ns after the reference has settled, each measured over ten cycles from 6 ns into the step
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg 0 0.5
Iib vdd ibias {10u/rspread}
Cwi ibias 0 {1f*wireload}
Vmid mid_src 0 0.3
Rmid mid_src vc_mid 100k
Vtn tune_src 0 pwl(0 0.1 74n 0.1 74.05n 0.15 88n 0.15 88.05n 0.2 102n 0.2 102.05n 0.25 116n 0.25 116.05n 0.3 130n 0.3 130.05n 0.35 144n 0.35 144.05n 0.4 158n 0.4 158.05n 0.45 172n 0.45 172.05n 0.5)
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

.options method=trap
.csparam step={tstep}
.meas tran i_vreg_a avg i(Vreg) from=60n to=70n
.meas tran preset_xs find v(xvco.xs) at=60n
.meas tran preset_f1 find v(xvco.f1) at=60n
.meas tran preset_f2 find v(xvco.f2) at=60n
.meas tran preset_f3 find v(xvco.f3) at=60n
.meas tran ta0 when v(ph0)=v(phb0) rise=1 td=66n
.meas tran tb0 when v(ph0)=v(phb0) rise=11 td=66n
.meas tran f_ghz_0 param='10/(tb0 - ta0)/1e9'
.meas tran ta1 when v(ph0)=v(phb0) rise=1 td=80n
.meas tran tb1 when v(ph0)=v(phb0) rise=11 td=80n
.meas tran f_ghz_1 param='10/(tb1 - ta1)/1e9'
.meas tran ta2 when v(ph0)=v(phb0) rise=1 td=94n
.meas tran tb2 when v(ph0)=v(phb0) rise=11 td=94n
.meas tran f_ghz_2 param='10/(tb2 - ta2)/1e9'
.meas tran ta3 when v(ph0)=v(phb0) rise=1 td=108n
.meas tran tb3 when v(ph0)=v(phb0) rise=11 td=108n
.meas tran f_ghz_3 param='10/(tb3 - ta3)/1e9'
.meas tran ta4 when v(ph0)=v(phb0) rise=1 td=122n
.meas tran tb4 when v(ph0)=v(phb0) rise=11 td=122n
.meas tran f_ghz_4 param='10/(tb4 - ta4)/1e9'
.meas tran ta5 when v(ph0)=v(phb0) rise=1 td=136n
.meas tran tb5 when v(ph0)=v(phb0) rise=11 td=136n
.meas tran f_ghz_5 param='10/(tb5 - ta5)/1e9'
.meas tran ta6 when v(ph0)=v(phb0) rise=1 td=150n
.meas tran tb6 when v(ph0)=v(phb0) rise=11 td=150n
.meas tran f_ghz_6 param='10/(tb6 - ta6)/1e9'
.meas tran ta7 when v(ph0)=v(phb0) rise=1 td=164n
.meas tran tb7 when v(ph0)=v(phb0) rise=11 td=164n
.meas tran f_ghz_7 param='10/(tb7 - ta7)/1e9'
.meas tran ta8 when v(ph0)=v(phb0) rise=1 td=178n
.meas tran tb8 when v(ph0)=v(phb0) rise=11 td=178n
.meas tran f_ghz_8 param='10/(tb8 - ta8)/1e9'

.control
tran $&step 186n 0 $&step
echo pumice run finished
.endc
.end
