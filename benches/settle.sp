Mintrel settling: 1 V differential output step, rising and falling, at three source common modes
.include spice/mintrel.spice
.include benches/sense.spice

* SUPPLY AND REFERENCE
* The ramps run only while levels is 1, in the levels transient, and every other analysis sees the
* dc values.
.param levels=0
VDD VDDA 0 dc {vdd} pwl(0 {vdd*(1-levels)} 10u {vdd})
* IREF comes after the supply ramp, because with IREF early the schematic's power-up stopped on
* a time step too small at IREF.
IREF VDDA IREF dc 10u pwl(0 {10u*(1-levels)} 11u {10u*(1-levels)} 12u 10u)
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* A 0.5125 V source step gives 0.5 V at the pins behind the 50 Ohm source resistors, so the output steps by 1 V.
.param cmshare=0.5
* The levels transient powers up at source common mode 0 and then ramps it slowly to VDDA.
VCMS CM 0 dc {cmshare*vdd} pwl(0 {(1-levels)*cmshare*vdd} 30u {(1-levels)*cmshare*vdd} 80u {levels*vdd+(1-levels)*cmshare*vdd})
VSP SP CM pwl(0 0 1u 0 1.001u 0.25625 2u 0.25625 2.001u 0)
VSN SN CM pwl(0 0 1u 0 1.001u -0.25625 2u -0.25625 2.001u 0)
RSP SP INP 50 noisy=0
RSN SN INN 50 noisy=0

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

* STARTING GUESS
* Each bench sets these levels from its levels transient, because fixed tt levels left Newton lost
* at 3.6 V and at the cold corners. The defaults are the tt levels.
.param level_tailn=0.8 level_tailp={vdd-0.87} level_vrefn=0.96 level_vrefp={vdd-0.89}
.param level_vtop={vdd-1.64} level_vcp={vdd-1.99} level_vcn=2.22 level_foldtopp={vdd-0.94} level_foldbotp=1.23
.param level_cmctl=1.66 level_vpl={vdd-1.3} level_firstp=1.58 level_ncs=0.3 level_pcs={vdd-0.3}
.param level_tracktop={vdd-0.9} level_trackbot=0.9
* ngspice takes nodesets as initial values under uic, so they read zero while levels is 1 and the
* levels transient starts from zero.
.nodeset v(xdut.tailn)={(1-levels)*level_tailn} v(xdut.tailp)={(1-levels)*level_tailp} v(xdut.vrefn)={(1-levels)*level_vrefn} v(xdut.vrefp)={(1-levels)*level_vrefp}
.nodeset v(xdut.vtop)={(1-levels)*level_vtop} v(xdut.vcp)={(1-levels)*level_vcp} v(xdut.vcn)={(1-levels)*level_vcn}
.nodeset v(xdut.foldtopp)={(1-levels)*level_foldtopp} v(xdut.foldtopn)={(1-levels)*level_foldtopp} v(xdut.foldbotp)={(1-levels)*level_foldbotp} v(xdut.foldbotn)={(1-levels)*level_foldbotp}
.nodeset v(xdut.ncs)={(1-levels)*level_ncs} v(xdut.pcs)={(1-levels)*level_pcs} v(xdut.tracktop)={(1-levels)*level_tracktop} v(xdut.trackbot)={(1-levels)*level_trackbot}
.nodeset v(xdut.cmctl)={(1-levels)*level_cmctl} v(xdut.vpl)={(1-levels)*level_vpl}
.nodeset v(xdut.sump)={(1-levels)*((2*cmshare+0.5)*vdd/3)} v(xdut.sumn)={(1-levels)*((2*cmshare+0.5)*vdd/3)}
.nodeset v(xdut.firstp)={(1-levels)*level_firstp} v(xdut.firstn)={(1-levels)*level_firstp} v(outp)={(1-levels)*(vdd/2)} v(outn)={(1-levels)*(vdd/2)}
.options method=gear reltol=1e-4 itl1=1000
.save v(inp) v(inn) v(outp) v(outn) v(vdda)
.save v(xdut.tailn) v(xdut.tailp) v(xdut.vrefn) v(xdut.vrefp) v(xdut.vtop) v(xdut.vcp) v(xdut.vcn)
.save v(xdut.foldtopp) v(xdut.foldbotp) v(xdut.cmctl) v(xdut.vpl) v(xdut.firstp)
.save v(xdut.ncs) v(xdut.pcs) v(xdut.tracktop) v(xdut.trackbot)
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]

.control
* RESULTS PRESET
* A source common mode that was never judged keeps 1e99 and voids the bench.
let rise_each = unitvec(3) * 1e99
let fall_each = unitvec(3) * 1e99
let wrong_each = unitvec(3) * 1e99
let index = 0

* LEVELS TRANSIENT
* A power-up, and for the common-mode benches a slow ramp of the source common mode, give each nodeset
* its level. The transient starts from zero with uic, so it needs no operating point of its own.
set level_nodes = ( tailn tailp vrefn vrefp vtop vcp vcn foldtopp foldbotp cmctl vpl firstp ncs pcs tracktop trackbot )
foreach node $level_nodes
  let level_$node = unitvec(3) * 1e99
end
alterparam levels = 1
reset
tran 20n 81u uic
let slot = 0
foreach at 30u 55u 80u
  foreach node $level_nodes
    let level = 1e99
    meas tran level find v(xdut.$node) at=$at
    let const.level_{$node}[slot] = level
  end
  let slot = slot + 1
end
destroy $curplot
setplot const
alterparam levels = 0
foreach node $level_nodes
  if vecmax(level_$node) > 1e98
    echo "void the levels transient gave no level of $node"
  end
end

foreach share 0 0.5 1
  setplot const
  foreach node $level_nodes
    let level_now = level_{$node}[index]
    alterparam level_{$node} = $&level_now
  end
  alterparam cmshare = $share
  reset
  tran 0.2n 3u 0 0.5n
  let vout = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2
  meas tran supply avg v(vdda) from=0.5u to=0.95u
  meas tran idle_cm avg vocm from=0.5u to=0.95u
  meas tran switch_n avg @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] from=0.5u to=0.95u
  meas tran switch_p avg @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=0.5u to=0.95u
  meas tran tail_n avg @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] from=0.5u to=0.95u
  meas tran tail_p avg @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids] from=0.5u to=0.95u
  meas tran base avg vout from=0.7u to=0.99u
  meas tran high avg vout from=1.8u to=1.99u
  meas tran low avg vout from=2.8u to=2.99u

  * last excursion beyond 0.1 % of the step after each edge
  let size = abs(high - base)
  let tolerance = 0.001 * size
  let error_rise = abs(vout - high) - tolerance
  let error_fall = abs(vout - low) - tolerance
  meas tran rise_last when error_rise = 0 fall=last from=1u to=1.99u
  meas tran fall_last when error_fall = 0 fall=last from=2u to=2.99u
  let rise_ns = (rise_last - 1.0005u) * 1e9
  let fall_ns = (fall_last - 2.0005u) * 1e9
  echo "source_cm_share = $share rise_ns = $&rise_ns fall_ns = $&fall_ns step_v = $&size"
  echo "idle output common mode $&idle_cm V, switches $&switch_n $&switch_p A"

  * A step far from 1 V, an output common mode off VDDA/2 or a both-on switch pair is a wrong state.
  let wrong = 0
  if abs(size - 1) > 0.05
    let wrong = 1
  end
  if abs(idle_cm - supply / 2) > 0.025
    let wrong = 1
  end
  if (abs(switch_n) > 1.1 * abs(tail_n)) | (abs(switch_p) > 1.1 * abs(tail_p)) | ((abs(switch_n) > 5u) & (abs(switch_p) > 5u))
    let wrong = 1
  end
  let const.rise_each[const.index] = rise_ns
  let const.fall_each[const.index] = fall_ns
  let const.wrong_each[const.index] = wrong

  * STEP WAVEFORMS
  set wr_vecnames
  set step_plot = $curplot
  let cut-tstart = 0.98u
  let cut-tstop = 1.25u
  cutout vout
  wrdata settle_rise_$share vout
  destroy $curplot
  setplot $step_plot
  let cut-tstart = 1.98u
  let cut-tstop = 2.25u
  cutout vout
  wrdata settle_fall_$share vout
  destroy $curplot
  setplot $step_plot
  destroy $curplot
  setplot const
  let index = index + 1
end

* VOID ON A MISSING OR WRONG STATE
setplot const
let void = 0
let index = 0
while index < 3
  let rise_here = rise_each[index]
  let fall_here = fall_each[index]
  let wrong_here = wrong_each[index]
  if not (abs(rise_here) < 1e98)
    let void = 1
  end
  if not (abs(fall_here) < 1e98)
    let void = 1
  end
  if not (wrong_here = 0)
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let worst = vecmax(rise_each)
  if vecmax(fall_each) > worst
    let worst = vecmax(fall_each)
  end
  echo "figure t_settle_ns $&worst"
else
  print rise_each fall_each wrong_each
  echo "void a source common mode was not judged or reached a wrong state"
end
.endc
.end
