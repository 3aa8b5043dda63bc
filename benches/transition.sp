Mintrel common-mode pulse in the middle of both switch transitions
.include spice/mintrel.spice
.include benches/sense.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 pwl(0 0 10u {vdd})
IREF VDDA IREF pwl(0 0 10u 10u)
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* The first run ramps the source common mode at 20 mV/us to find where each switch carries half
* its tail. Each later run holds that level and adds a 100 mV pulse of 0.5 us at 30 us.
.param ramp=1 level=0 pulse=0.1
VCMS CM 0 pwl(0 0 10u {(1-ramp)*level} 20u {(1-ramp)*level} 30u {(1-ramp)*level} 30.001u {(1-ramp)*(level+pulse)}
+ 30.5u {(1-ramp)*(level+pulse)} 30.501u {(1-ramp)*level} 180u {(1-ramp)*level+ramp*vdd})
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

* IDLE WINDOW PACING
* ngspice holds one maximum step for a whole transient, so this isolated 93.7 MHz source on 1 pF holds
* the steps under 1 ns from 51 to 53 us only. The deck measures the largest step in that window.
* A 100 MHz source paced nothing at ss_3v0_m40c, because 20 ns steps sampled it at its zero crossings.
* The ramp run sets it to zero, since it runs on to 180 us.
.param pacing=1
VPACE PACE 0 sin(0 {pacing} 93.7meg 51u)
CPACE PACE 0 1p

.options method=gear reltol=1e-4 itl1=1000
.save v(cm) v(outp) v(outn) v(vdda)
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]

.control
* RESULTS PRESET
* A level that was never judged keeps 1e99 and voids the bench.
let levels = unitvec(2) * 1e99
let residual_each = unitvec(2) * 1e99
let wrong_each = unitvec(2) * 1e99
let index = 0

* transition midpoints from the ramp
alterparam ramp = 1
alterparam pacing = 0
reset
tran 50n 180u uic
meas tran time_n when @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] = 55u td=31u fall=1
meas tran time_p when @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] = 55u td=31u rise=1
meas tran level_n find v(cm) at=time_n
meas tran level_p find v(cm) at=time_p
let const.levels[0] = level_n
let const.levels[1] = level_p
echo "transition_levels_v = $&level_n $&level_p"
destroy $curplot

foreach run 0 1
  setplot const
  let level = levels[index]
  alterparam ramp = 0
  alterparam pacing = 1
  alterparam level = $&level
  reset
  tran 20n 53u uic
  let vocm = (v(outp) + v(outn)) / 2
  let vdiff = v(outp) - v(outn)
  meas tran supply avg v(vdda) from=25u to=29.9u
  meas tran before avg vocm from=25u to=29.9u
  meas tran high max vocm from=40.5u to=50.5u
  meas tran low min vocm from=40.5u to=50.5u
  meas tran switch_n avg @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran switch_p avg @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=25u to=29.9u
  meas tran tail_n avg @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran tail_p avg @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids] from=25u to=29.9u
  meas tran after_n avg @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] from=48u to=50.5u
  meas tran after_p avg @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=48u to=50.5u

  * idle window at steps under 1 ns
  meas tran swing_cm pp vocm from=51.05u to=53u
  meas tran swing_diff pp vdiff from=51.05u to=53u
  let points = length(time)
  let later = time[1, points - 1]
  let earlier = time[0, points - 2]
  let step_largest = vecmax((later - earlier) * (earlier ge 51.05u))

  let residual = (high - low) * 1000
  echo "level_v = $&level switch_currents_ua = $&switch_n $&switch_p output_cm_v = $&before residual_mv_run = $&residual"
  echo "after the pulse the switches carry $&after_n $&after_p A, idle window swing cm $&swing_cm V diff $&swing_diff V, largest step $&step_largest s"

  * The intended state has its output common mode at VDDA/2, no switch above 1.1 times its
  * tail and never both switches on.
  let wrong = 0
  if abs(before - supply / 2) > 0.1
    let wrong = 1
  end
  if (abs(switch_n) > 1.1 * abs(tail_n)) | (abs(switch_p) > 1.1 * abs(tail_p)) | (abs(after_n) > 1.1 * abs(tail_n)) | (abs(after_p) > 1.1 * abs(tail_p))
    let wrong = 1
  end
  if ((abs(switch_n) > 5u) & (abs(switch_p) > 5u)) | ((abs(after_n) > 5u) & (abs(after_p) > 5u))
    let wrong = 1
  end
  if (swing_cm > 1m) | (swing_diff > 1m) | (step_largest > 1n)
    let wrong = 1
  end
  let const.residual_each[const.index] = residual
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
  let level_here = levels[index]
  let residual_here = residual_each[index]
  let wrong_here = wrong_each[index]
  if not (abs(level_here) < 1e98)
    let void = 1
  end
  if not (abs(residual_here) < 1e98)
    let void = 1
  end
  if not (wrong_here = 0)
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let residual_most = vecmax(residual_each)
  echo "figure cm_residual_mv $&residual_most"
else
  print levels residual_each wrong_each
  echo "void a transition level was not judged or reached a wrong state"
end
.endc
.end
