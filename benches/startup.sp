Mintrel start-up: 10 us VDDA ramp, IREF before and after VDDA, three source common modes
.include spice/mintrel.spice
.include benches/sense.spice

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

* SENSE REPLICAS
* Switches and tails at the sizes of XMSN and XMSP in current_switch and XMTN and XMTP in input_pairs
XSENSE_SWITCH_MSN xdut.xswitch.nswitch xdut.vrefn xdut.ncs 0 sense_nmos w=165u l=0.5u ng=11
XSENSE_SWITCH_MSP xdut.xswitch.pswitch xdut.vrefp xdut.pcs xdut.pcs sense_pmos w=396u l=0.5u ng=11
XSENSE_PAIRS_MTN xdut.ncs xdut.tailn 0 0 sense_nmos w=110u l=2u ng=11
XSENSE_PAIRS_MTP xdut.pcs xdut.tailp vdda vdda sense_pmos w=330u l=2u ng=11

* IDLE WINDOW PACING
* ngspice holds one maximum step for a whole transient, so this isolated 93.7 MHz source on 1 pF holds
* the steps under 1 ns from 40 to 42 us only. The deck measures the largest step in that window.
* A 100 MHz source paced nothing at ss_3v0_m40c, because 20 ns steps sampled it at its zero crossings.
VPACE PACE 0 sin(0 1 93.7meg 40u)
CPACE PACE 0 1p

.options method=gear reltol=1e-4 itl1=1000
.save v(outp) v(outn) v(vdda) i(vpin)
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]
.save @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] @n.xdut.xout.xmdn.nsg13_hv_nmos[ids]
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]

.control
* RESULTS PRESET
* Slot 3 * late + common-mode index. A run that was never judged keeps 1e99 and voids the bench.
let start_each = unitvec(6) * 1e99
let vocm_each = unitvec(6) * 1e99
let tail_n_each = unitvec(6) * 1e99
let tail_p_each = unitvec(6) * 1e99
let switch_n_each = unitvec(6) * 1e99
let switch_p_each = unitvec(6) * 1e99
let driver_p_each = unitvec(6) * 1e99
let driver_n_each = unitvec(6) * 1e99
let swing_cm_each = unitvec(6) * 1e99
let swing_diff_each = unitvec(6) * 1e99
let step_each = unitvec(6) * 1e99
let supply = 0
let index = 0

foreach late 0 1
  foreach share 0 0.5 1
    setplot const
    alterparam late = $late
    alterparam cmshare = $share
    reset
    tran 20n 42u uic

    * final state
    meas tran supply_run avg v(vdda) from=38u to=39.9u
    meas tran final_p avg v(outp) from=38u to=39.9u
    meas tran final_n avg v(outn) from=38u to=39.9u
    meas tran tail_n avg @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] from=38u to=39.9u
    meas tran tail_p avg @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids] from=38u to=39.9u
    meas tran driver_p avg @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] from=38u to=39.9u
    meas tran driver_n avg @n.xdut.xout.xmdn.nsg13_hv_nmos[ids] from=38u to=39.9u
    meas tran switch_n avg @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] from=38u to=39.9u
    meas tran switch_p avg @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=38u to=39.9u

    * start-up time
    let error_p = abs(v(outp) - final_p) - 0.01
    let error_n = abs(v(outn) - final_n) - 0.01
    meas tran last_p when error_p = 0 fall=last
    meas tran last_n when error_n = 0 fall=last
    let start_us = 1e6 * last_p
    if last_n > last_p
      let start_us = 1e6 * last_n
    end

    * idle window at steps under 1 ns
    let vocm_wave = (v(outp) + v(outn)) / 2
    let vdiff_wave = v(outp) - v(outn)
    meas tran swing_cm pp vocm_wave from=40.05u to=42u
    meas tran swing_diff pp vdiff_wave from=40.05u to=42u
    let points = length(time)
    let later = time[1, points - 1]
    let earlier = time[0, points - 2]
    let step_largest = vecmax((later - earlier) * (earlier ge 40.05u))

    let vocm = (final_p + final_n) / 2
    echo "iref_late = $late source_cm_share = $share t_start_us_run = $&start_us vocm = $&vocm tails_ua = $&tail_n $&tail_p switches = $&switch_n $&switch_p drivers_ua = $&driver_p $&driver_n"
    echo "idle window swing cm $&swing_cm V diff $&swing_diff V, largest step $&step_largest s"
    let const.supply = supply_run
    let const.start_each[const.index] = start_us
    let const.vocm_each[const.index] = vocm
    let const.tail_n_each[const.index] = tail_n
    let const.tail_p_each[const.index] = tail_p
    let const.switch_n_each[const.index] = switch_n
    let const.switch_p_each[const.index] = switch_p
    let const.driver_p_each[const.index] = driver_p
    let const.driver_n_each[const.index] = driver_n
    let const.swing_cm_each[const.index] = swing_cm
    let const.swing_diff_each[const.index] = swing_diff
    let const.step_each[const.index] = step_largest
    destroy $curplot
    setplot const
    let index = index + 1
  end
end

* JUDGE THE FINAL STATES
* Both IREF orders end in the DC solution at full supply, so their final states must agree to within
* what is left of settling and the simulator's tolerance: 1 mV of output common mode and 1 uA (1 % of
* Ib) of every tail, switch and driver current. The wrong states seen so far differ by 100 uA or more.
setplot const
let void = 0
let index = 0
while index < 6
  let slots = vector(11)
  let slots[0] = start_each[index]
  let slots[1] = vocm_each[index]
  let slots[2] = tail_n_each[index]
  let slots[3] = tail_p_each[index]
  let slots[4] = switch_n_each[index]
  let slots[5] = switch_p_each[index]
  let slots[6] = driver_p_each[index]
  let slots[7] = driver_n_each[index]
  let slots[8] = swing_cm_each[index]
  let slots[9] = swing_diff_each[index]
  let slots[10] = step_each[index]
  let slot = 0
  while slot < 11
    if not (abs(slots[slot]) < 1e98)
      echo "void run $&index lacks result $&slot"
      let void = 1
    end
    let slot = slot + 1
  end
  if abs(slots[1] - supply / 2) > 0.025
    echo "void run $&index ends with the output common mode off VDDA/2"
    let void = 1
  end
  if (abs(slots[6]) < 100u) | (abs(slots[7]) < 100u)
    echo "void run $&index ends with a starved driver"
    let void = 1
  end
  if (abs(slots[4]) > 1.1 * abs(slots[2])) | (abs(slots[5]) > 1.1 * abs(slots[3]))
    echo "void run $&index ends with a switch above 1.1 times its tail"
    let void = 1
  end
  if (abs(slots[4]) > 5u) & (abs(slots[5]) > 5u)
    echo "void run $&index ends with both switches on"
    let void = 1
  end
  if (slots[8] > 1m) | (slots[9] > 1m)
    echo "void run $&index swings in the idle window"
    let void = 1
  end
  if slots[10] > 1n
    echo "void run $&index took a step over 1 ns in the idle window"
    let void = 1
  end
  let index = index + 1
end

print vocm_each tail_n_each tail_p_each switch_n_each switch_p_each driver_p_each driver_n_each
let index = 0
while index < 3
  let late_index = index + 3
  let differences = vector(7)
  let differences[0] = abs(vocm_each[index] - vocm_each[late_index]) / 1m
  let differences[1] = abs(tail_n_each[index] - tail_n_each[late_index]) / 1u
  let differences[2] = abs(tail_p_each[index] - tail_p_each[late_index]) / 1u
  let differences[3] = abs(switch_n_each[index] - switch_n_each[late_index]) / 1u
  let differences[4] = abs(switch_p_each[index] - switch_p_each[late_index]) / 1u
  let differences[5] = abs(driver_p_each[index] - driver_p_each[late_index]) / 1u
  let differences[6] = abs(driver_n_each[index] - driver_n_each[late_index]) / 1u
  let most = vecmax(differences)
  echo "common mode $&index: IREF early against late differ by at most $&most of their tolerance"
  if not (most <= 1)
    echo "void IREF early and late end in different states at common mode $&index"
    let void = 1
  end
  let index = index + 1
end

if void = 0
  let worst = vecmax(start_each)
  echo "figure t_start_us $&worst"
end
.endc
.end
