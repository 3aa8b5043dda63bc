Mintrel trim steps: output offset over the 63 codes, inputs shorted at VDDA/2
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

* SHORTED INPUTS
VMID MID 0 {vdd/2}
RSP MID INP 50
RSN MID INN 50

* LOADS
XLP OUTP 0 cap_cmim w=36.5u l=36.5u
XLN OUTN 0 cap_cmim w=36.5u l=36.5u

* TRIM PINS
* Sign and magnitude bits of one signed code, each driven through 1 kOhm.
.param code=0
VT5 D5 0 {code < 0 ? vdd : 0}
VT4 D4 0 {vdd*(floor(abs(code)/16)-2*floor(abs(code)/32))}
VT3 D3 0 {vdd*(floor(abs(code)/8)-2*floor(abs(code)/16))}
VT2 D2 0 {vdd*(floor(abs(code)/4)-2*floor(abs(code)/8))}
VT1 D1 0 {vdd*(floor(abs(code)/2)-2*floor(abs(code)/4))}
VT0 D0 0 {vdd*(abs(code)-2*floor(abs(code)/2))}
RT5 D5 TRIM5 1k
RT4 D4 TRIM4 1k
RT3 D3 TRIM3 1k
RT2 D2 TRIM2 1k
RT1 D1 TRIM1 1k
RT0 D0 TRIM0 1k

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
.nodeset v(xdut.sump)={(1-levels)*(vdd/2)} v(xdut.sumn)={(1-levels)*(vdd/2)}
.nodeset v(xdut.firstp)={(1-levels)*level_firstp} v(xdut.firstn)={(1-levels)*level_firstp} v(outp)={(1-levels)*(vdd/2)} v(outn)={(1-levels)*(vdd/2)}
.options method=gear reltol=1e-4 itl1=1000

.control
* INTENDED STATE
* Output common mode within 25 mV of VDDA/2, no switch above 1.1 times its own tail, and never both
* switches above 5 uA. A switch may carry its whole tail, and the PMOS lines run about 9 % above
* Ib, so the limit follows the tail rather than a fixed 121 uA.
define wrongstate(outp, outn, nswitch, pswitch, ntail, ptail, supply) (abs((outp + outn) / 2 - supply / 2) > 0.025) | (abs(nswitch) > 1.1 * abs(ntail)) | (abs(pswitch) > 1.1 * abs(ptail)) | ((abs(nswitch) > 5u) & (abs(pswitch) > 5u))

* RESULTS PRESET
* Every code must overwrite its slot, so a code that was never read keeps 1e99 and voids the bench.
let offset_each = unitvec(63) * 1e99
let wrong_each = unitvec(63) * 1e99
* LEVELS TRANSIENT
* A power-up gives each nodeset its level. The transient starts from zero with uic, so it needs no
* operating point of its own.
set level_nodes = ( tailn tailp vrefn vrefp vtop vcp vcn foldtopp foldbotp cmctl vpl firstp ncs pcs tracktop trackbot )
foreach node $level_nodes
  let level_$node = 1e99
end
alterparam levels = 1
reset
tran 20n 36u uic
foreach node $level_nodes
  let level = 1e99
  meas tran level find v(xdut.$node) at=35u
  let const.level_$node = level
end
destroy $curplot
setplot const
alterparam levels = 0
foreach node $level_nodes
  if vecmax(level_$node) > 1e98
    echo "void the levels transient gave no level of $node"
  end
end

foreach node $level_nodes
  let level_now = level_$node
  alterparam level_{$node} = $&level_now
end
let index = 0
let code = -31
while code <= 31
  alterparam code = $&code
  reset
  op
  let const.offset_each[const.index] = (v(outp) - v(outn)) / 2
  let const.wrong_each[const.index] = vecmax(wrongstate(v(outp), v(outn), @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], v(vdda)))
  destroy $curplot
  setplot const
  let index = index + 1
  let code = code + 1
end

* VOID ON A MISSING READING OR A WRONG STATE
* Steps are taken only between readings of adjacent codes, both present in this run.
let void = 0
let index = 0
while index < 63
  let offset_here = offset_each[index]
  let wrong_here = wrong_each[index]
  let code_here = index - 31
  if not (abs(offset_here) < 1e98)
    echo "void code $&code_here has no reading"
    let void = 1
  end
  if not (wrong_here = 0)
    echo "void code $&code_here reached a wrong state"
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let steps = offset_each[1, 62] - offset_each[0, 61]
  let step_max_mv = vecmax(abs(steps)) * 1000
  let step_min_mv = vecmin(steps) * 1000
  echo "step_min_mv = $&step_min_mv"
  echo "figure step_max_mv $&step_max_mv"
end
.endc
.end
