Mintrel start-up: 10 us VDDA ramp, IREF before and after VDDA, three source common modes
.include spice/mintrel.spice

* SUPPLY AND REFERENCE
.param late=0
VDD SUPPLY 0 pwl(0 0 10u {vdd})
VPIN SUPPLY VDDA 0
IREF SUPPLY IREF pwl(0 0 {1u+late*11u} 0 {2u+late*11u} 10u)
RREF SUPPLY IREF 10meg
CREF SUPPLY IREF 1p

* SOURCE
* The source common mode follows the supply as a share of it.
.param cmshare=0.5
ECMS CM 0 SUPPLY 0 {cmshare}
RSP CM INP 50
RSN CM INN 50

* LOADS
XLP OUTP 0 cap_cmim w=36.5u l=36.5u
XLN OUTN 0 cap_cmim w=36.5u l=36.5u

* TRIM CODE ZERO
VT5 TRIM5 0 0
VT4 TRIM4 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

XDUT INP INN OUTP OUTN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA 0 mintrel
.options method=gear reltol=1e-4 itl1=1000
.save v(outp) v(outn) v(vdda) i(vpin)
.save @n.xdut.xpairs.xmtn.nsg13_hv_nmos[ids] @n.xdut.xpairs.xmtp.nsg13_hv_pmos[ids]
.save @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] @n.xdut.xout.xmdn.nsg13_hv_nmos[ids]

.control
let worst = 0
let failed = 0
foreach late 0 1
  foreach share 0 0.5 1
    alterparam late = $late
    alterparam cmshare = $share
    reset
    tran 20n 40u uic

    * final state against the full-supply solution
    meas tran supply avg v(vdda) from=38u to=39.9u
    meas tran final_p avg v(outp) from=38u to=39.9u
    meas tran final_n avg v(outn) from=38u to=39.9u
    meas tran tail_n avg @n.xdut.xpairs.xmtn.nsg13_hv_nmos[ids] from=38u to=39.9u
    meas tran tail_p avg @n.xdut.xpairs.xmtp.nsg13_hv_pmos[ids] from=38u to=39.9u
    meas tran driver_p avg @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] from=38u to=39.9u
    meas tran driver_n avg @n.xdut.xout.xmdn.nsg13_hv_nmos[ids] from=38u to=39.9u
    let error_p = abs(v(outp) - final_p) - 0.01
    let error_n = abs(v(outn) - final_n) - 0.01
    meas tran last_p when error_p = 0 fall=last
    meas tran last_n when error_n = 0 fall=last
    let start_us = 1e6 * last_p
    if last_n > last_p
      let start_us = 1e6 * last_n
    end
    let vocm = (final_p + final_n) / 2
    echo "iref_late = $late source_cm_share = $share t_start_us_run = $&start_us vocm = $&vocm tails_ua = $&tail_n $&tail_p drivers_ua = $&driver_p $&driver_n"
    if abs(vocm - supply / 2) > 0.025
      let failed = 1
    end
    if driver_p < 100u
      let failed = 1
    end
    if driver_n < 100u
      let failed = 1
    end
    if start_us > worst
      let worst = start_us
    end
  end
end
if failed = 0
  echo "t_start_us = $&worst"
end
.endc
.end
