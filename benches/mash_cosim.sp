pumice-tile MASH modulator in d_cosim, first moduli after reset
.param vdd=0.7
.param n_int=13
.param frac=13107
.param cycles=20

.csparam vdd={vdd}
.csparam cycles={cycles}
.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

.include mash111_cosim.spice

* CLOCK AND RESET
* Reset is released 1 ns before the first rising edge at 6 ns.
vclk clk 0 pulse(0 {vdd} 6n 20p 20p {2n-20p} 4n)
vrst rst_source 0 pwl(0 0 5n 0 5.02n {vdd})
rrst rst_source rst_n 1k

* FREQUENCY WORD
vn0 n_source0 0 {vdd*bit(n_int,0)}
rn0 n_source0 n_int0 1k
vn1 n_source1 0 {vdd*bit(n_int,1)}
rn1 n_source1 n_int1 1k
vn2 n_source2 0 {vdd*bit(n_int,2)}
rn2 n_source2 n_int2 1k
vn3 n_source3 0 {vdd*bit(n_int,3)}
rn3 n_source3 n_int3 1k
vn4 n_source4 0 {vdd*bit(n_int,4)}
rn4 n_source4 n_int4 1k
vf0 f_source0 0 {vdd*bit(frac,0)}
rf0 f_source0 frac0 1k
vf1 f_source1 0 {vdd*bit(frac,1)}
rf1 f_source1 frac1 1k
vf2 f_source2 0 {vdd*bit(frac,2)}
rf2 f_source2 frac2 1k
vf3 f_source3 0 {vdd*bit(frac,3)}
rf3 f_source3 frac3 1k
vf4 f_source4 0 {vdd*bit(frac,4)}
rf4 f_source4 frac4 1k
vf5 f_source5 0 {vdd*bit(frac,5)}
rf5 f_source5 frac5 1k
vf6 f_source6 0 {vdd*bit(frac,6)}
rf6 f_source6 frac6 1k
vf7 f_source7 0 {vdd*bit(frac,7)}
rf7 f_source7 frac7 1k
vf8 f_source8 0 {vdd*bit(frac,8)}
rf8 f_source8 frac8 1k
vf9 f_source9 0 {vdd*bit(frac,9)}
rf9 f_source9 frac9 1k
vf10 f_source10 0 {vdd*bit(frac,10)}
rf10 f_source10 frac10 1k
vf11 f_source11 0 {vdd*bit(frac,11)}
rf11 f_source11 frac11 1k
vf12 f_source12 0 {vdd*bit(frac,12)}
rf12 f_source12 frac12 1k
vf13 f_source13 0 {vdd*bit(frac,13)}
rf13 f_source13 frac13 1k
vf14 f_source14 0 {vdd*bit(frac,14)}
rf14 f_source14 frac14 1k
vf15 f_source15 0 {vdd*bit(frac,15)}
rf15 f_source15 frac15 1k

* MODULATOR AND DIVIDER LOAD
xmash clk rst_n n_int0 n_int1 n_int2 n_int3 n_int4 frac0 frac1 frac2 frac3 frac4 frac5 frac6 frac7
+ frac8 frac9 frac10 frac11 frac12 frac13 frac14 frac15 p0 p1 p2 p3 p4 mash111_cosim
cp0 p0 0 1f
cp1 p1 0 1f
cp2 p2 0 1f
cp3 p3 0 1f
cp4 p4 0 1f

.options method=trap

.control
let stop = 6n + 4n*cycles + 4n
tran 5p $&stop

* Samples are taken 2 ns after each rising edge, on a uniform 5 ps grid.
let word = (v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3) + 16*v(p4)) / vdd
linearize word
let p_reset = floor(word[800] + 0.5)
echo p_reset = $&p_reset
let k = 0
while k < cycles
  let modulus = floor(word[1600 + 800*k] + 0.5)
  echo p_cycle$&k = $&modulus
  let k = k + 1
end
.endc
.end
