Mintrel function: closed-loop gain at source common mode 0, VDDA/2 and VDDA
.include spice/mintrel.spice
.include benches/sense.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 pwl(0 0 10u {vdd})
IREF VDDA IREF pwl(0 0 10u 10u)
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* A 1 V differential input step (0.25 V each way), 1 ns edges, 50 Ohm per side.
.param cmshare=0
VCMS CM 0 pwl(0 0 10u {cmshare*vdd})
VSP SP CM pwl(0 0 40u 0 40.001u 0.125 60u 0.125 60.001u -0.125)
VSN SN CM pwl(0 0 40u 0 40.001u -0.125 60u -0.125 60.001u 0.125)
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
* Folded-cascode stack at the sizes of the same devices in folded_cascode
XSENSE_FOLD_MTP xdut.foldtopp xdut.vtop xdut.xfold.stp vdda sense_pmos w=230u l=1u ng=10
XSENSE_FOLD_MTN xdut.foldtopn xdut.vtop xdut.xfold.stn vdda sense_pmos w=230u l=1u ng=10
XSENSE_FOLD_MTRP xdut.foldtopp xdut.tracktop xdut.xfold.strp vdda sense_pmos w=236u l=0.5u ng=20
XSENSE_FOLD_MTRN xdut.foldtopn xdut.tracktop xdut.xfold.strn vdda sense_pmos w=236u l=0.5u ng=20
XSENSE_FOLD_MCPP xdut.firstp xdut.vcp xdut.foldtopp vdda sense_pmos w=200u l=0.5u ng=20
XSENSE_FOLD_MCPN xdut.firstn xdut.vcp xdut.foldtopn vdda sense_pmos w=200u l=0.5u ng=20
XSENSE_FOLD_MCNP xdut.firstp xdut.vcn xdut.foldbotp 0 sense_nmos w=60u l=0.5u ng=12
XSENSE_FOLD_MCNN xdut.firstn xdut.vcn xdut.foldbotn 0 sense_nmos w=60u l=0.5u ng=12
XSENSE_FOLD_MCMP xdut.foldbotp xdut.cmctl xdut.xfold.scmp 0 sense_nmos w=18u l=1u ng=3
XSENSE_FOLD_MCMN xdut.foldbotn xdut.cmctl xdut.xfold.scmn 0 sense_nmos w=18u l=1u ng=3
XSENSE_FOLD_MCSP xdut.foldbotp xdut.xfold.cmslow xdut.xfold.scsp 0 sense_nmos w=54u l=1u ng=9
XSENSE_FOLD_MCSN xdut.foldbotn xdut.xfold.cmslow xdut.xfold.scsn 0 sense_nmos w=54u l=1u ng=9
XSENSE_FOLD_MTBP xdut.foldbotp xdut.trackbot xdut.xfold.stbp 0 sense_nmos w=116.4u l=1u ng=20
XSENSE_FOLD_MTBN xdut.foldbotn xdut.trackbot xdut.xfold.stbn 0 sense_nmos w=116.4u l=1u ng=20

.options method=gear reltol=1e-4 itl1=1000
.save v(inp) v(inn) v(outp) v(outn) v(vdda) v(xdut.firstp) v(xdut.firstn)
.save @n.xsense_fold_mcpp.xm.nsg13_hv_pmos[ids] @n.xsense_fold_mcpn.xm.nsg13_hv_pmos[ids]
.save @n.xsense_fold_mcnp.xm.nsg13_hv_nmos[ids] @n.xsense_fold_mcnn.xm.nsg13_hv_nmos[ids]
.save @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] @n.xdut.xout.xmdn.nsg13_hv_nmos[ids]
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]

* SATURATION MARGIN
* vds and vdss of the folded-cascode stack and the drivers; PSP reports both positive for PMOS too.
.save @n.xsense_fold_mtp.xm.nsg13_hv_pmos[vds] @n.xsense_fold_mtp.xm.nsg13_hv_pmos[vdss]
.save @n.xsense_fold_mtn.xm.nsg13_hv_pmos[vds] @n.xsense_fold_mtn.xm.nsg13_hv_pmos[vdss]
.save @n.xsense_fold_mtrp.xm.nsg13_hv_pmos[vds] @n.xsense_fold_mtrp.xm.nsg13_hv_pmos[vdss]
.save @n.xsense_fold_mtrn.xm.nsg13_hv_pmos[vds] @n.xsense_fold_mtrn.xm.nsg13_hv_pmos[vdss]
.save @n.xsense_fold_mtbp.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mtbp.xm.nsg13_hv_nmos[vdss]
.save @n.xsense_fold_mtbn.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mtbn.xm.nsg13_hv_nmos[vdss]
.save @n.xsense_fold_mcpp.xm.nsg13_hv_pmos[vds] @n.xsense_fold_mcpp.xm.nsg13_hv_pmos[vdss]
.save @n.xsense_fold_mcpn.xm.nsg13_hv_pmos[vds] @n.xsense_fold_mcpn.xm.nsg13_hv_pmos[vdss]
.save @n.xsense_fold_mcnp.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mcnp.xm.nsg13_hv_nmos[vdss]
.save @n.xsense_fold_mcnn.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mcnn.xm.nsg13_hv_nmos[vdss]
.save @n.xsense_fold_mcmp.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mcmp.xm.nsg13_hv_nmos[vdss]
.save @n.xsense_fold_mcmn.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mcmn.xm.nsg13_hv_nmos[vdss]
.save @n.xsense_fold_mcsp.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mcsp.xm.nsg13_hv_nmos[vdss]
.save @n.xsense_fold_mcsn.xm.nsg13_hv_nmos[vds] @n.xsense_fold_mcsn.xm.nsg13_hv_nmos[vdss]
.save @n.xdut.xout.xmdp.nsg13_hv_nmos[vds] @n.xdut.xout.xmdp.nsg13_hv_nmos[vdss]
.save @n.xdut.xout.xmdn.nsg13_hv_nmos[vds] @n.xdut.xout.xmdn.nsg13_hv_nmos[vdss]

.control
* RESULTS PRESET
* Each source common mode must overwrite its slot, so one that was never judged keeps 1e99 and voids the bench.
let gain_each = unitvec(3) * 1e99
let cm_error_each = unitvec(3) * 1e99
let margin_each = unitvec(3) * 1e99
let wrong_each = unitvec(3) * 1e99
let index = 0
let margin_least = 1e99
set margin_device = none
set margin_share = none

foreach share 0 0.5 1
  setplot const
  alterparam cmshare = $share
  reset
  tran 20n 80u uic

  * idle state before the step
  let gain_run = 1e99
  let margin_run = 1e99
  meas tran supply avg v(vdda) from=35u to=39.9u
  meas tran vocm_p avg v(outp) from=35u to=39.9u
  meas tran vocm_n avg v(outn) from=35u to=39.9u
  let vocm = (v(outp) + v(outn)) / 2
  meas tran vocm_high max vocm from=35u to=39.9u
  meas tran vocm_low min vocm from=35u to=39.9u
  meas tran first_p avg v(xdut.firstp) from=35u to=39.9u
  meas tran cascode_top_p avg @n.xsense_fold_mcpp.xm.nsg13_hv_pmos[ids] from=35u to=39.9u
  meas tran cascode_top_n avg @n.xsense_fold_mcpn.xm.nsg13_hv_pmos[ids] from=35u to=39.9u
  meas tran cascode_bottom_p avg @n.xsense_fold_mcnp.xm.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran cascode_bottom_n avg @n.xsense_fold_mcnn.xm.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran driver_p avg @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran driver_n avg @n.xdut.xout.xmdn.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran switch_n avg @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran switch_p avg @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=35u to=39.9u
  meas tran tail_n avg @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran tail_p avg @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids] from=35u to=39.9u

  * gain from the pin voltages
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  meas tran vin_high avg vin from=55u to=59.9u
  meas tran vout_high avg vout from=55u to=59.9u
  meas tran vin_low avg vin from=75u to=79.9u
  meas tran vout_low avg vout from=75u to=79.9u
  let gain_run = (vout_high - vout_low) / (vin_high - vin_low)
  let cm_error = abs((vocm_p + vocm_n) / 2 - supply / 2) * 1000

  * least VDS - VDSAT in the idle state and on both sides of the step
  foreach device xsense_fold_mtp.xm.nsg13_hv_pmos xsense_fold_mtn.xm.nsg13_hv_pmos xsense_fold_mtrp.xm.nsg13_hv_pmos xsense_fold_mtrn.xm.nsg13_hv_pmos xsense_fold_mtbp.xm.nsg13_hv_nmos xsense_fold_mtbn.xm.nsg13_hv_nmos xsense_fold_mcpp.xm.nsg13_hv_pmos xsense_fold_mcpn.xm.nsg13_hv_pmos xsense_fold_mcnp.xm.nsg13_hv_nmos xsense_fold_mcnn.xm.nsg13_hv_nmos xsense_fold_mcmp.xm.nsg13_hv_nmos xsense_fold_mcmn.xm.nsg13_hv_nmos xsense_fold_mcsp.xm.nsg13_hv_nmos xsense_fold_mcsn.xm.nsg13_hv_nmos xdut.xout.xmdp.nsg13_hv_nmos xdut.xout.xmdn.nsg13_hv_nmos
    set saved = "@n.$device"
    let margin_wave = {$saved}[vds] - {$saved}[vdss]
    let margin_idle = 1e99
    let margin_high = 1e99
    let margin_low = 1e99
    meas tran margin_idle min margin_wave from=35u to=39.9u
    meas tran margin_high min margin_wave from=55u to=59.9u
    meas tran margin_low min margin_wave from=75u to=79.9u
    let margin_device_least = margin_idle
    if margin_high < margin_device_least
      let margin_device_least = margin_high
    end
    if margin_low < margin_device_least
      let margin_device_least = margin_low
    end
    let margin_device_mv = margin_device_least * 1000
    echo "saturation margin $&margin_device_mv mV at $device"
    if margin_device_least < margin_run
      let margin_run = margin_device_least
      set margin_device_run = $device
    end
  end
  if margin_run < const.margin_least
    let const.margin_least = margin_run
    set margin_device = $margin_device_run
    set margin_share = $share
  end

  * A latched, railed or oscillating state voids the bench.
  let wrong = 0
  if vocm_high - vocm_low > 0.01
    let wrong = 1
  end
  if abs((vocm_p + vocm_n) / 2 - supply / 2) > 0.2
    let wrong = 1
  end
  if (driver_p < 50u) | (driver_n < 50u)
    let wrong = 1
  end
  if (abs(switch_n) > 1.1 * abs(tail_n)) | (abs(switch_p) > 1.1 * abs(tail_p)) | ((abs(switch_n) > 5u) & (abs(switch_p) > 5u))
    let wrong = 1
  end
  let margin_mv = margin_run * 1000
  echo "source_cm_share = $share"
  echo "branch_currents_ua = $&cascode_top_p $&cascode_top_n $&cascode_bottom_p $&cascode_bottom_n"
  echo "driver_currents_ua = $&driver_p $&driver_n"
  echo "switch currents $&switch_n $&switch_p A, least saturation margin $&margin_mv mV at $margin_device_run"
  let const.gain_each[const.index] = gain_run
  let const.cm_error_each[const.index] = cm_error
  let const.margin_each[const.index] = margin_mv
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
  let slots = vector(4)
  let slots[0] = gain_each[index]
  let slots[1] = cm_error_each[index]
  let slots[2] = margin_each[index]
  let slots[3] = wrong_each[index]
  let slot = 0
  while slot < 4
    if not (abs(slots[slot]) < 1e98)
      let void = 1
    end
    let slot = slot + 1
  end
  if not (wrong_each[index] = 0)
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let index = 0
  while index < 3
    let gain_here = gain_each[index]
    let cm_error_here = cm_error_each[index]
    echo "figure gain $&gain_here"
    echo "figure vocm_error_mv $&cm_error_here"
    let index = index + 1
  end
  let margin_least_mv = vecmin(margin_each)
  echo "figure sat_margin_mv $&margin_least_mv"
  echo "least saturation margin set by $margin_device at source cm share $margin_share"
else
  print gain_each cm_error_each margin_each wrong_each
  echo "void a source common mode was not judged or reached a wrong state"
end
.endc
.end
