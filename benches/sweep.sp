Mintrel switch loop: gain of the two current switches over source common-mode sweeps up and down
.include benches/sense.spice
.include benches/open_loop.spice

.control
* INTENDED STATE
* Output common mode within 25 mV of VDDA/2, no switch above 1.1 times its own tail, and never both
* switches above 5 uA. A switch may carry its whole tail, and the PMOS lines run about 9 % above
* Ib, so the limit follows the tail rather than a fixed 121 uA. The drivers' sources sit on VSSA,
* so their vds is the output voltage, which can still be read after an ac analysis.
define wrongstate(outp, outn, nswitch, pswitch, ntail, ptail, supply) (abs((outp + outn) / 2 - supply / 2) > 0.025) | (abs(nswitch) > 1.1 * abs(ntail)) | (abs(pswitch) > 1.1 * abs(ptail)) | ((abs(nswitch) > 5u) & (abs(pswitch) > 5u))
define switchloop(gsn, gnp, gnn, gsp, gpp, gpn) 9 * gsn / (gsn + gnp + gnn) * gsp / (gsp + gpp + gpn)

* SWITCH LOOP UP AND DOWN
* DC sweeps carry each point's solution to the next, so a second stable state shows in one of the
* two directions. Each sweep starts from a full operating point at its own end.
let supply = @vdd[dc]
let switch_loop_most = 1e99
let switch_loop_up = 1e99
let switch_loop_down = 1e99
let sweep_wrong = 1e99
let step = 0.1
let points = floor(supply / step + 1e-6) + 1
let top = (points - 1) * step
* The sweeps run in 20 mV steps, because 0.1 V steps fell back at the slow corners. Every 0.1 V point
* is among them.
let fine = step / 5
let fine_points = (points - 1) * 5 + 1

* LEVELS TRANSIENT
* A power-up and a slow ramp of the source common mode give each nodeset its level at the two ends
* of the sweeps. The transient starts from zero with uic, so it needs no operating point of its own.
set level_nodes = ( tailn tailp vrefn vrefp vtop vcp vcn foldtopp foldbotp cmctl vpl firstp ncs pcs tracktop trackbot )
foreach node $level_nodes
  let level_$node = unitvec(2) * 1e99
end
alterparam levels = 1
reset
tran 20n 81u uic
let slot = 0
while slot < 2
  let at_time = 30u + 50u * slot * top / supply
  foreach node $level_nodes
    let level = 1e99
    meas tran level find v($node) at=$&at_time
    let const.level_{$node}[slot] = level
  end
  let slot = slot + 1
end
destroy $curplot
setplot const
foreach node $level_nodes
  if vecmax(level_$node) > 1e98
    echo "void the levels transient gave no level of $node"
  end
end
alterparam levels = 0

foreach node $level_nodes
  let level_now = level_{$node}[0]
  alterparam level_{$node} = $&level_now
end
alterparam cmlevel = 0
reset
dc vcms 0 $&top $&fine
let up = switchloop(@n.xsense_switch_msn.xm.nsg13_hv_nmos[gm], @n.xsense_pairs_mnp.xm.nsg13_hv_nmos[gm], @n.xsense_pairs_mnn.xm.nsg13_hv_nmos[gm], @n.xsense_switch_msp.xm.nsg13_hv_pmos[gm], @n.xsense_pairs_mpp.xm.nsg13_hv_pmos[gm], @n.xsense_pairs_mpn.xm.nsg13_hv_pmos[gm])
let wrong_up = wrongstate(v(outp), v(outn), @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply)
if length(up) = const.fine_points
  let const.switch_loop_up = vecmax(up)
  let const.sweep_wrong = mean(wrong_up) * length(wrong_up)
end
let source_cm = v(cm)
print source_cm up wrong_up
destroy $curplot

setplot const
foreach node $level_nodes
  let level_now = level_{$node}[1]
  alterparam level_{$node} = $&level_now
end
alterparam cmlevel = $&top
reset
dc vcms $&top 0 -$&fine
let down = switchloop(@n.xsense_switch_msn.xm.nsg13_hv_nmos[gm], @n.xsense_pairs_mnp.xm.nsg13_hv_nmos[gm], @n.xsense_pairs_mnn.xm.nsg13_hv_nmos[gm], @n.xsense_switch_msp.xm.nsg13_hv_pmos[gm], @n.xsense_pairs_mpp.xm.nsg13_hv_pmos[gm], @n.xsense_pairs_mpn.xm.nsg13_hv_pmos[gm])
let wrong_down = wrongstate(v(outp), v(outn), @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply)
if length(down) = const.fine_points
  let const.switch_loop_down = vecmax(down)
  let const.sweep_wrong = const.sweep_wrong + mean(wrong_down) * length(wrong_down)
end
let source_cm = v(cm)
print source_cm down wrong_down
destroy $curplot

setplot const
let switch_loop_most = switch_loop_up
if switch_loop_down > switch_loop_most
  let switch_loop_most = switch_loop_down
end

* VOID ON A SHORT SWEEP OR A WRONG STATE
let void = 0
if abs(switch_loop_up) > 1e98
  echo "void the upward switch loop sweep did not give $&fine_points points"
  let void = 1
end
if abs(switch_loop_down) > 1e98
  echo "void the downward switch loop sweep did not give $&fine_points points"
  let void = 1
end
if not (sweep_wrong = 0)
  echo "void $&sweep_wrong points of the switch loop sweeps are in a wrong state"
  let void = 1
end
echo "switch loop gain up $&switch_loop_up down $&switch_loop_down"
if void = 0
  echo "figure switch_loop_gain $&switch_loop_most"
end
.endc
.end
