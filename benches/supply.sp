Mintrel supply current: settled idle current less the network current, three source common modes
.include spice/mintrel.spice
.include benches/sense.spice

* SUPPLY AND REFERENCE
VDD SUPPLY 0 pwl(0 0 10u {vdd})
VPIN SUPPLY VDDA 0
IREF SUPPLY IREF pwl(0 0 10u 10u)
RREF SUPPLY IREF 10meg
CREF SUPPLY IREF 1p

* SOURCE
.param cmshare=0.5
VCMS CM 0 pwl(0 0 10u {cmshare*vdd})
VSP SP CM 0
VSN SN CM 0
RSP SP INP 50
RSN SN INN 50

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
* Switches and tails at the sizes of XMSN and XMSP in current_switch and XMTN and XMTP in input_pairs
XSENSE_SWITCH_MSN xdut.xswitch.nswitch xdut.vrefn xdut.ncs 0 sense_nmos w=165u l=0.5u ng=11
XSENSE_SWITCH_MSP xdut.xswitch.pswitch xdut.vrefp xdut.pcs xdut.pcs sense_pmos w=396u l=0.5u ng=11
XSENSE_PAIRS_MTN xdut.ncs xdut.tailn 0 0 sense_nmos w=110u l=2u ng=11
XSENSE_PAIRS_MTP xdut.pcs xdut.tailp vdda vdda sense_pmos w=330u l=2u ng=11

.options method=gear reltol=1e-4 itl1=1000
.save i(vpin) i(vsp) i(vsn) v(outp) v(outn) v(vdda)
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]

.control
* RESULTS PRESET
* A source common mode that was never judged keeps 1e99 and voids the bench.
let idle_each = unitvec(3) * 1e99
let wrong_each = unitvec(3) * 1e99
let index = 0

foreach share 0 0.5 1
  setplot const
  alterparam cmshare = $share
  reset
  tran 20n 40u uic
  meas tran supply avg v(vdda) from=35u to=39.9u
  meas tran total avg i(vpin) from=35u to=39.9u
  meas tran network_p avg i(vsp) from=35u to=39.9u
  meas tran network_n avg i(vsn) from=35u to=39.9u
  meas tran vocm_p avg v(outp) from=35u to=39.9u
  meas tran vocm_n avg v(outn) from=35u to=39.9u
  let vocm = (v(outp) + v(outn)) / 2
  meas tran vocm_high max vocm from=35u to=39.9u
  meas tran vocm_low min vocm from=35u to=39.9u
  meas tran switch_n avg @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran switch_p avg @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=35u to=39.9u
  meas tran tail_n avg @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran tail_p avg @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids] from=35u to=39.9u

  * Current leaving the source pins is what the outputs source into the network from VDDA.
  let sourced = network_p + network_n
  if sourced < 0
    let sourced = 0
  end
  let idle_ma = (total - sourced) * 1000
  echo "source_cm_share = $share idd_ma_run = $&idle_ma network_ua = $&sourced"
  echo "switches $&switch_n $&switch_p A"
  let wrong = 0
  if abs((vocm_p + vocm_n) / 2 - supply / 2) > 0.025
    let wrong = 1
  end
  if vocm_high - vocm_low > 0.01
    let wrong = 1
  end
  if (abs(switch_n) > 1.1 * abs(tail_n)) | (abs(switch_p) > 1.1 * abs(tail_p)) | ((abs(switch_n) > 5u) & (abs(switch_p) > 5u))
    let wrong = 1
  end
  let const.idle_each[const.index] = idle_ma
  let const.wrong_each[const.index] = wrong
  destroy $curplot
  setplot const
  let index = index + 1
end

* VOID ON A MISSING OR WRONG STATE
setplot const
let void = 0
let index = 0
while index < 3
  let idle_here = idle_each[index]
  let wrong_here = wrong_each[index]
  if not (abs(idle_here) < 1e98)
    let void = 1
  end
  if not (wrong_here = 0)
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let worst = vecmax(idle_each)
  echo "figure idd_ma $&worst"
else
  print idle_each wrong_each
  echo "void a source common mode was not judged or reached a wrong state"
end
.endc
.end
