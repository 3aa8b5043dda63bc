Mintrel loop gain: differential and common-mode loops over the source common-mode sweep
.include benches/sense.spice
.include benches/open_loop.spice

.control
* INTENDED STATE
* Output common mode within 25 mV of VDDA/2, no switch above 1.1 times its own tail, and never both
* switches above 5 uA. A switch may carry its whole tail, and the PMOS lines run about 9 % above
* Ib, so the limit follows the tail rather than a fixed 121 uA. The drivers' sources sit on VSSA,
* so their vds is the output voltage, which can still be read after an ac analysis.
define wrongstate(outp, outn, nswitch, pswitch, ntail, ptail, supply) (abs((outp + outn) / 2 - supply / 2) > 0.025) | (abs(nswitch) > 1.1 * abs(ntail)) | (abs(pswitch) > 1.1 * abs(ptail)) | ((abs(nswitch) > 5u) & (abs(pswitch) > 5u))

* STEPS
* The supply is read from its source. The switch loop sweeps are the sweep bench's, so that an
* operating point that falls back there voids only the switch loop figure.
let supply = @vdd[dc]
let step = 0.1
let points = floor(supply / step + 1e-6) + 1
let top = (points - 1) * step

* LEVELS TRANSIENT
* A power-up and a slow ramp of the source common mode give each nodeset its level at every step.
* The transient starts from zero with uic, so it needs no operating point of its own.
set level_nodes = ( tailn tailp vrefn vrefp vtop vcp vcn foldtopp foldbotp cmctl vpl firstp ncs pcs tracktop trackbot )
foreach node $level_nodes
  let level_$node = unitvec(points) * 1e99
end
alterparam levels = 1
reset
tran 20n 81u uic
let index = 0
while index < points
  let at_time = 30u + 50u * index * step / supply
  foreach node $level_nodes
    let level = 1e99
    meas tran level find v($node) at=$&at_time
    let const.level_{$node}[index] = level
  end
  let index = index + 1
end
destroy $curplot
setplot const
foreach node $level_nodes
  if vecmax(level_$node) > 1e98
    echo "void the levels transient gave no level of $node"
  end
end
alterparam levels = 0

* RESULTS PRESET
* Every step must overwrite its slot, so a step that was never taken keeps 1e99 and voids the bench.
let dc_gain_each = unitvec(points) * 1e99
let ugb_each = unitvec(points) * 1e99
let pm_diff_each = unitvec(points) * 1e99
let pm_one_each = unitvec(points) * 1e99
let pm_two_each = unitvec(points) * 1e99
let wrong_each = unitvec(points) * 1e99

let index = 0
while index < points
  setplot const
  let cm = index * step
  let wrong_each[index] = 0
  * a fresh circuit at each level, since an operating point that starts from the last level's can lose its way
  foreach node $level_nodes
    let level_now = level_{$node}[index]
    alterparam level_{$node} = $&level_now
  end
  alterparam cmlevel = $&cm
  reset

  * differential loop, voltage then current injection
  alter vip acmag = 1
  alter vin acmag = 1
  ac dec 20 1 1g
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xout.xmdp.nsg13_hv_nmos[vds], @n.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let va1 = (v(sumpa) - v(sumna)) / 2
  let vx1 = (v(sumpf) - v(sumnf)) / 2
  set voltage_plot = $curplot
  alter vip acmag = 0
  alter vin acmag = 0
  alter iip acmag = 1
  alter iin acmag = 1
  ac dec 20 1 1g
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xout.xmdp.nsg13_hv_nmos[vds], @n.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let ia = -(i(vip) - i(vin)) / 2
  let tv = -{$voltage_plot}.vx1 / {$voltage_plot}.va1
  let ti = (1 - ia) / ia
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac crossing when loop_db = 0 fall=1
  meas ac phase find loop_phase at=crossing
  let margin = 180 + phase
  * the phase is unwrapped from 1 Hz, so a crossing past +180 deg is folded back
  if margin > 180
    let margin = margin - 360
  end
  let const.pm_diff_each[const.index] = margin
  if const.index = floor((const.points - 1) / 2)
    set wr_vecnames
    wrdata loop_gain_$&const.cm loop_gain
  end
  alter iip acmag = 0
  alter iin acmag = 0
  destroy $curplot
  destroy $voltage_plot

  * open-loop gain with the loop closed by the network
  alter vsp acmag = 0.5
  alter vsn acmag = 0.5
  ac dec 20 1 1g
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xout.xmdp.nsg13_hv_nmos[vds], @n.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let open_gain = (v(outp) - v(outn)) / (v(sumpa) - v(sumna))
  let open_gain_db = db(open_gain)
  meas ac dc_gain find open_gain_db at=1
  meas ac ugb when open_gain_db = 0 fall=1
  let const.dc_gain_each[const.index] = dc_gain
  let const.ugb_each[const.index] = ugb
  if const.index = floor((const.points - 1) / 2)
    wrdata loop_open_gain_$&const.cm open_gain
  end
  alter vsp acmag = 0
  alter vsn acmag = 0
  destroy $curplot

  * loop 1
  alter vl1 acmag = 1
  ac dec 20 1 1g
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xout.xmdp.nsg13_hv_nmos[vds], @n.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let va1 = v(cmctla)
  let vx1 = v(cmctl)
  set voltage_plot = $curplot
  alter vl1 acmag = 0
  alter il1 acmag = 1
  ac dec 20 1 1g
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xout.xmdp.nsg13_hv_nmos[vds], @n.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let ia = -i(vl1)
  let tv = -{$voltage_plot}.vx1 / {$voltage_plot}.va1
  let ti = (1 - ia) / ia
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac crossing when loop_db = 0 fall=1
  meas ac phase find loop_phase at=crossing
  let margin = 180 + phase
  if margin > 180
    let margin = margin - 360
  end
  let const.pm_one_each[const.index] = margin
  alter il1 acmag = 0
  destroy $curplot
  destroy $voltage_plot

  * loop 2
  alter vl2 acmag = 1
  ac dec 20 1 1g
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xout.xmdp.nsg13_hv_nmos[vds], @n.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let va1 = v(vpla)
  let vx1 = v(vpl)
  set voltage_plot = $curplot
  alter vl2 acmag = 0
  alter il2 acmag = 1
  ac dec 20 1 1g
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xout.xmdp.nsg13_hv_nmos[vds], @n.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let ia = -i(vl2)
  let tv = -{$voltage_plot}.vx1 / {$voltage_plot}.va1
  let ti = (1 - ia) / ia
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac crossing when loop_db = 0 fall=1
  meas ac phase find loop_phase at=crossing
  let margin = 180 + phase
  if margin > 180
    let margin = margin - 360
  end
  let const.pm_two_each[const.index] = margin
  alter il2 acmag = 0
  destroy $curplot
  destroy $voltage_plot

  setplot const
  let dc_gain_here = dc_gain_each[index]
  let ugb_here = ugb_each[index]
  let pm_diff_here = pm_diff_each[index]
  let pm_one_here = pm_one_each[index]
  let pm_two_here = pm_two_each[index]
  let wrong_here = wrong_each[index]
  echo "step cm $&cm dc_gain $&dc_gain_here ugb $&ugb_here pm_diff $&pm_diff_here pm_loop1 $&pm_one_here pm_loop2 $&pm_two_here wrong states $&wrong_here"
  let index = index + 1
end

* VOID ON A MISSING STEP OR A WRONG STATE
setplot const
let void = 0
let index = 0
while index < points
  let slots = vector(6)
  let slots[0] = dc_gain_each[index]
  let slots[1] = ugb_each[index]
  let slots[2] = pm_diff_each[index]
  let slots[3] = pm_one_each[index]
  let slots[4] = pm_two_each[index]
  let slots[5] = wrong_each[index]
  let missing = 0
  let slot = 0
  while slot < 6
    if not (abs(slots[slot]) < 1e98)
      let missing = missing + 1
    end
    let slot = slot + 1
  end
  let wrong_here = wrong_each[index]
  if missing > 0
    echo "void step $&index lacks $&missing of its 6 results"
    let void = 1
  else
    if not (wrong_here = 0)
      echo "void step $&index met a wrong state in $&wrong_here analyses"
      let void = 1
    end
  end
  let index = index + 1
end

if void = 0
  let ugb_least = vecmin(ugb_each)
  let ugb_mhz = ugb_least / 1e6
  let ugb_spread = 100 * (vecmax(ugb_each) - ugb_least) / ugb_least
  let pm_cm_least = vecmin(pm_one_each)
  if vecmin(pm_two_each) < pm_cm_least
    let pm_cm_least = vecmin(pm_two_each)
  end
  let dc_gain_least = vecmin(dc_gain_each)
  let pm_diff_least = vecmin(pm_diff_each)
  let pm_one_least = vecmin(pm_one_each)
  let pm_two_least = vecmin(pm_two_each)
  echo "figure dc_gain_db $&dc_gain_least"
  echo "figure ugb_mhz $&ugb_mhz"
  echo "figure ugb_spread_pct $&ugb_spread"
  echo "figure pm_diff_deg $&pm_diff_least"
  echo "pm loop 1 least $&pm_one_least deg, loop 2 least $&pm_two_least deg"
  echo "figure pm_cm_deg $&pm_cm_least"
end
.endc
.end
