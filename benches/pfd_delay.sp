* pfd reset pulse, path matching and offset sweep
.include corner.spice
.include cells.spice

.param offset_ps=0
.param tref=4n

Vdd vdd 0 {vdd}

* SOURCES THROUGH INVERTERS
Vref refs 0 pulse({vdd} 0 1n 20p 20p {tref/2-20p} {tref})
Vdiv divs 0 pulse({vdd} 0 {1n+offset_ps*1p} 20p 20p {tref/2-20p} {tref})
NPr ref refs vdd vdd pmos_lvt l=21n nfin=3
NNr ref refs 0 0 nmos_lvt l=21n nfin=2
NPd div divs vdd vdd pmos_lvt l=21n nfin=3
NNd div divs 0 0 nmos_lvt l=21n nfin=2

Xpfd ref div up upb dn dnb vdd 0 pfd

* PUMP SWITCH LOADS
Cup up 0 2f
Cupb upb 0 2f
Cdn dn 0 2f
Cdnb dnb 0 2f

* 10 Gohm from every node to ground (67 to 74 pA), because at ff and -40 C one mismatch draw gave NaN
* at every node and no operating point, and gmin and source stepping both failed.
.options method=trap rshunt=1e10

.control
set maxerr = 0
foreach off 0 -20 -10 -5 -2 2 5 10 20
  alterparam offset_ps = $off
  reset
  * The stop lies half a picosecond off the 2 ps grid. After the last edge the steps run at the 2 ps
  * limit from a whole-picosecond breakpoint, and a grid point that summed to a few ULP short of a stop
  * on that grid left a last step below the smallest allowed one, which ngspice aborts.
  tran 2p 5.6005n 0 2p
  let half = 0.5*v(vdd)[0]
  meas tran tur when v(up)=$&half rise=2
  meas tran tuf when v(up)=$&half fall=2
  meas tran tdr when v(dn)=$&half rise=2
  meas tran tdf when v(dn)=$&half fall=2
  let net = ((tuf-tur)-(tdf-tdr))*1e12
  echo "net_width_ps_at_offset_$off = $&net"
  let err = abs(net-$off)
  if err > $maxerr
    set maxerr = "$&err"
  end
  if $off = 0
    meas tran tref when v(ref)=$&half rise=2
    meas tran tdiv when v(div)=$&half rise=2
    meas tran tubf when v(upb)=$&half fall=2
    meas tran tdbf when v(dnb)=$&half fall=2
    let reset_ps = (min(tuf,tdf)-max(tur,tdr))*1e12
    let up_width_ps = (tuf-tur)*1e12
    let dn_width_ps = (tdf-tdr)*1e12
    let up_delay_ps = (tur-tref)*1e12
    let updn_mismatch_ps = ((tur-tref)-(tdr-tdiv))*1e12
    let upb_skew_ps = (tubf-tur)*1e12
    let dnb_skew_ps = (tdbf-tdr)*1e12
    echo "reset_ps = $&reset_ps"
    echo "up_width_ps = $&up_width_ps"
    echo "dn_width_ps = $&dn_width_ps"
    echo "up_delay_ps = $&up_delay_ps"
    echo "updn_mismatch_ps = $&updn_mismatch_ps"
    echo "upb_skew_ps = $&upb_skew_ps"
    echo "dnb_skew_ps = $&dnb_skew_ps"
  end
end
echo "net_width_error_ps = $maxerr"
echo pumice run finished
.endc
.end
