* mmd highest input frequency at modulus 16
.include corner.spice
.include cells.spice

.param fstart_ghz=4
.param fstop_ghz=10
.param tsweep=30n

Vdd vdd 0 {vdd}

* CHIRPED INPUT CLOCK
* ph is the ideal input phase in cycles and fr its frequency in GHz. They are bench
* references only and read back at each div_clk edge.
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
let half = 0.5*v(vdd)[0]
let phprev = -1
let fmax = 0
let failed = 0
let cycles = 0
foreach k 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  let phk = -1
  meas tran phk find v(ph) when v(div_clk)=$&half rise=$k
  meas tran frk find v(fr) when v(div_clk)=$&half rise=$k
  if phk > phprev
    if phprev > 0
      let cycles = cycles + 1
      if abs(phk - phprev - 16) > 0.5
        let failed = 1
      end
      if failed = 0
        let fmax = frk
      end
    end
    let phprev = phk
  end
end
echo "cycles_checked = $&cycles"
echo "fmax_ghz = $&fmax"
.endc
.end
