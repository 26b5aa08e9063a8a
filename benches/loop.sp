pumice-tile closed loop from preset codes
.include corner.spice
.include cells.spice
.include top.spice
.include mash.spice

.param band=3
.param trim=8
.param ctrim=2
.param vtune0=0.30
.param tref=0

.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref {10u/rspread}
vref refsrc 0 pulse(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
rref refsrc ref_clk 200

* CONTROL WORDS FROM THE LOGIC
ven en_src 0 {vdd}
ren_bias en_src en_bias 1k
ren_ldo en_src en_ldo 1k
ren_clk en_src en_clk 1k
vrc rc_start 0 0
vb0 b0s 0 {vdd*bit(band,0)}
vb1 b1s 0 {vdd*bit(band,1)}
vb2 b2s 0 {vdd*bit(band,2)}
rb0 b0s band0 1k
rb1 b1s band1 1k
rb2 b2s band2 1k
vt0 t0s 0 {vdd*bit(trim,0)}
vt1 t1s 0 {vdd*bit(trim,1)}
vt2 t2s 0 {vdd*bit(trim,2)}
vt3 t3s 0 {vdd*bit(trim,3)}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
vf0 force0 0 0
vf1 force1 0 0
vc0 c0s 0 {vdd*bit(ctrim,0)}
vc1 c1s 0 {vdd*bit(ctrim,1)}
vc2 c2s 0 {vdd*bit(ctrim,2)}
rc0 c0s ctrim0 1k
rc1 c1s ctrim1 1k
rc2 c2s ctrim2 1k

* LOOP
xdut ref_clk iref en_bias en_ldo en_clk rc_start rc_done band0 band1 band2 trim0 trim1 trim2 trim3
+ force0 force1 ctrim0 ctrim1 ctrim2 p0 p1 p2 p3 p4 clk_out div_clk modout vdd 0 pumice_tile
cclk clk_out 0 30f

.ic v(xdut.vtune)={vtune0} v(xdut.vctrl)={vtune0} v(xdut.xlf.z)={vtune0}
.include preset.spice
.options method=trap
.save v(ref_clk) v(div_clk) v(xdut.vtune) v(xdut.clk_mmd) v(modout) v(p0) v(p1) v(p2) v(p3) v(p4) v(xdut.xlf.z) i(vdd)

.control
tran 5p 400n
wrdata loop.txt v(ref_clk) v(div_clk) v(xdut.vtune) v(xdut.clk_mmd) v(modout) v(p0) v(p1) v(p2) v(p3) v(p4) v(xdut.xlf.z)
meas tran idd avg i(vdd) from=16n
print idd
echo pumice run finished
.endc
.end
