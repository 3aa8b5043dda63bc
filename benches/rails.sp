Mintrel output common mode and driver current at source common mode 0 and VDDA
.include spice/mintrel.spice
.include benches/sense.spice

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

* SENSE REPLICAS
* The n switch current is read from a copy of its PMOS diode, the five units XMPD1 to XMPD5 in
* current_switch, which carry it and the 0.2 uA keep-alive. A copy of the switch itself misses the
* switch's own mismatch draw by 4 % rms at full tail, which would void about one sample in a hundred
* against the limit of 1.1 times the tail.
XSENSE_SWITCH_MPD xdut.xswitch.nswitch xdut.xswitch.nswitch vdda vdda sense_pmos w=150u l=1u ng=5
* P switch and tails at the sizes of XMSP in current_switch and XMTN and XMTP in input_pairs
XSENSE_SWITCH_MSP xdut.xswitch.pswitch xdut.vrefp xdut.pcs xdut.pcs sense_pmos w=396u l=0.5u ng=11
XSENSE_PAIRS_MTN xdut.ncs xdut.tailn 0 0 sense_nmos w=110u l=2u ng=11
XSENSE_PAIRS_MTP xdut.pcs xdut.tailp vdda vdda sense_pmos w=330u l=2u ng=11
* Loop 1 fast sinks at the sizes of XMCMP and XMCMN in folded_cascode
XSENSE_FOLD_MCMP xdut.foldbotp xdut.cmctl xdut.xfold.scmp 0 sense_nmos w=18u l=1u ng=3
XSENSE_FOLD_MCMN xdut.foldbotn xdut.cmctl xdut.xfold.scmn 0 sense_nmos w=18u l=1u ng=3

.options method=gear reltol=1e-4 itl1=1000
.save v(outp) v(outn) v(vdda) v(xdut.cmctl)
.save @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] @n.xdut.xout.xmdn.nsg13_hv_nmos[ids]
.save @n.xsense_fold_mcmp.xm.nsg13_hv_nmos[ids] @n.xsense_fold_mcmn.xm.nsg13_hv_nmos[ids]
.save @n.xsense_switch_mpd.xm.nsg13_hv_pmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]

.control
* RESULTS PRESET
* A source common mode that was never judged keeps 1e99 and voids the bench.
let error_each = unitvec(2) * 1e99
let driver_p_each = unitvec(2) * 1e99
let driver_n_each = unitvec(2) * 1e99
let wrong_each = unitvec(2) * 1e99
let index = 0

foreach share 0 1
  setplot const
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
  meas tran sink_p avg @n.xsense_fold_mcmp.xm.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran sink_n avg @n.xsense_fold_mcmn.xm.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran switch_n avg @n.xsense_switch_mpd.xm.nsg13_hv_pmos[ids] from=25u to=29.9u
  meas tran switch_p avg @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=25u to=29.9u
  meas tran tail_n avg @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran tail_p avg @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids] from=25u to=29.9u
  let error = abs(vocm_mean - supply / 2) * 1000
  let driver_p_ua = driver_p * 1e6
  let driver_n_ua = driver_n * 1e6
  echo "source_cm_share = $share vocm_error_mv_run = $&error drivers_ua = $&driver_p_ua $&driver_n_ua loop_one_sinks_ua = $&sink_p $&sink_n"
  echo "switches $&switch_n $&switch_p A"

  * An oscillating output common mode or a both-on switch pair is a wrong state. The output common
  * mode error itself is the figure, so it is not judged here.
  let wrong = 0
  if vocm_high - vocm_low > 0.01
    let wrong = 1
  end
  if (abs(switch_n) > 1.1 * abs(tail_n)) | (abs(switch_p) > 1.1 * abs(tail_p)) | ((abs(switch_n) > 5u) & (abs(switch_p) > 5u))
    let wrong = 1
  end
  let const.error_each[const.index] = error
  let const.driver_p_each[const.index] = driver_p_ua
  let const.driver_n_each[const.index] = driver_n_ua
  let const.wrong_each[const.index] = wrong
  destroy $curplot
  setplot const
  let index = index + 1
end

* VOID ON A MISSING OR WRONG STATE
setplot const
let void = 0
let index = 0
while index < 2
  let slots = vector(4)
  let slots[0] = error_each[index]
  let slots[1] = driver_p_each[index]
  let slots[2] = driver_n_each[index]
  let slots[3] = wrong_each[index]
  let slot = 0
  while slot < 4
    if not (abs(slots[slot]) < 1e98)
      let void = 1
    end
    let slot = slot + 1
  end
  if not (slots[3] = 0)
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let error_most = vecmax(error_each)
  let driver_least = vecmin(driver_p_each)
  if vecmin(driver_n_each) < driver_least
    let driver_least = vecmin(driver_n_each)
  end
  let driver_most = vecmax(driver_p_each)
  if vecmax(driver_n_each) > driver_most
    let driver_most = vecmax(driver_n_each)
  end
  echo "figure vocm_error_mv $&error_most"
  echo "figure driver_least_ua $&driver_least"
  echo "figure driver_most_ua $&driver_most"
else
  print error_each driver_p_each driver_n_each wrong_each
  echo "void a source common mode was not judged or reached a wrong state"
end
.endc
.end
