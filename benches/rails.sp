Mintrel output common mode and driver current at source common mode 0 and VDDA
.include spice/mintrel.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 pwl(0 0 10u {vdd})
IREF VDDA IREF pwl(0 0 10u 10u)
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
.param cmshare=0
VCMS CM 0 pwl(0 0 10u {cmshare*vdd})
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
.save v(outp) v(outn) v(vdda) v(xdut.cmctl)
.save @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] @n.xdut.xout.xmdn.nsg13_hv_nmos[ids]
.save @n.xdut.xfold.xmcmp.nsg13_hv_nmos[ids] @n.xdut.xfold.xmcmn.nsg13_hv_nmos[ids]

.control
let error_most = 0
let driver_least = 1e9
let driver_most = 0
let failed = 0
foreach share 0 1
  alterparam cmshare = $share
  reset
  tran 20n 30u uic
  let vocm = (v(outp) + v(outn)) / 2
  meas tran supply avg v(vdda) from=25u to=29.9u
  meas tran vocm_mean avg vocm from=25u to=29.9u
  meas tran vocm_high max vocm from=25u to=29.9u
  meas tran vocm_low min vocm from=25u to=29.9u
  meas tran driver_p avg @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran driver_n avg @n.xdut.xout.xmdn.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran sink_p avg @n.xdut.xfold.xmcmp.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran sink_n avg @n.xdut.xfold.xmcmn.nsg13_hv_nmos[ids] from=25u to=29.9u
  let error = abs(vocm_mean - supply / 2) * 1000
  let driver_p_ua = driver_p * 1e6
  let driver_n_ua = driver_n * 1e6
  echo "source_cm_share = $share vocm_error_mv_run = $&error drivers_ua = $&driver_p_ua $&driver_n_ua loop_one_sinks_ua = $&sink_p $&sink_n"

  * An oscillating output common mode is a wrong state, so no figure.
  set wrong_run = 0
  if vocm_high - vocm_low > 0.01
    set wrong_run = 1
  end
  if $wrong_run
    let failed = 1
  end
  if error > error_most
    let error_most = error
  end
  if driver_p_ua < driver_least
    let driver_least = driver_p_ua
  end
  if driver_n_ua < driver_least
    let driver_least = driver_n_ua
  end
  if driver_p_ua > driver_most
    let driver_most = driver_p_ua
  end
  if driver_n_ua > driver_most
    let driver_most = driver_n_ua
  end
end
if failed = 0
  echo "vocm_error_mv = $&error_most"
  echo "driver_least_ua = $&driver_least"
  echo "driver_most_ua = $&driver_most"
end
.endc
.end
