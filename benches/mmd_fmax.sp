* mmd highest input frequency at modulus 16
.include corner.spice
.include cells.spice

.param fstart_ghz=4
.param fstop_ghz=10
.param tsweep=30n

* The supply ramps up over 1 ns from zero, because the operating point failed on the clock buffer's
* ckb at tt; the divisions checked start near 10 ns.
Vdd vdd 0 pwl(0 0 1n {vdd})

* CHIRPED INPUT CLOCK
* ph is the ideal input phase in cycles and fr its frequency in GHz. They are bench
* references only, which pumice/crossings.py reads at each div_clk edge to check every count of 16.
Bph ph 0 V = fstart_ghz*1e9*time + 0.5*(fstop_ghz-fstart_ghz)*1e9/tsweep*time*time
Bfr fr 0 V = fstart_ghz + (fstop_ghz-fstart_ghz)*time/tsweep
Bck ck0 0 V = 0.5*vdd*(1+tanh(6*sin(2*pi*v(ph))))
NPa ckb ck0 vdd vdd pmos_lvt l=21n nfin=4
NNa ckb ck0 0 0 nmos_lvt l=21n nfin=3
NPb clk_in ckb vdd vdd pmos_lvt l=21n nfin=8
NNb clk_in ckb 0 0 nmos_lvt l=21n nfin=6

* MODULUS 16
Rp0 p0 0 1k
Rp1 p1 0 1k
Rp2 p2 0 1k
Rp3 p3 0 1k
Rp4 p4 vdd 1k

* DIVIDER AND ITS LOADS
Xmmd clk_in p0 p1 p2 p3 p4 div_clk modout vdd 0 mmd
Cdiv div_clk 0 2f
Cmod modout 0 1f

* A 2 ps step, because 5 ps steps stopped this divider on a collapsed time step.
.options method=trap
.csparam stop={tsweep}

.control
tran 2p $&stop 0 2p
wrdata mmd_fmax.txt v(div_clk) v(ph) v(fr)
echo pumice run finished
.endc
.end
