Mintrel noise: input-referred density at 100 kHz from .noise, three source common modes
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
* The output density is referred to INP-INN by the gain at the pins, so the input source's choice does not matter.
* The 50 Ohm source resistors are noiseless to keep their noise out of the macro's figure.
.param cmshare=0.5
* The levels transient powers up at source common mode 0 and then ramps it slowly to VDDA.
VCMS CM 0 dc {cmshare*vdd} pwl(0 {(1-levels)*cmshare*vdd} 30u {(1-levels)*cmshare*vdd} 80u {levels*vdd+(1-levels)*cmshare*vdd})
VSP SP CM dc 0 ac 0.5
VSN SN CM dc 0 ac 0.5 180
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

.control
* INTENDED STATE
* Output common mode within 25 mV of VDDA/2, no switch above 1.1 times its own tail, and never both
* switches above 5 uA. A switch may carry its whole tail, and the PMOS lines run about 9 % above
* Ib, so the limit follows the tail rather than a fixed 121 uA. The drivers' sources sit on VSSA,
* so their vds is the output voltage, which can still be read after an ac or noise analysis.
define wrongstate(outp, outn, nswitch, pswitch, ntail, ptail, supply) (abs((outp + outn) / 2 - supply / 2) > 0.025) | (abs(nswitch) > 1.1 * abs(ntail)) | (abs(pswitch) > 1.1 * abs(ptail)) | ((abs(nswitch) > 5u) & (abs(pswitch) > 5u))

* RESULTS PRESET
* Each source common mode must overwrite its slot, so one that was never judged keeps 1e99 and voids the bench.
let density_each = unitvec(3) * 1e99
let gain_each = unitvec(3) * 1e99
let wrong_each = unitvec(3) * 1e99
let supply = 0
let index = 0
set filetype = ascii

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
  op
  let const.supply = v(vdda)
  let const.wrong_each[const.index] = vecmax(wrongstate(v(outp), v(outn), @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  destroy $curplot

  * closed-loop gain at the pins
  ac lin 1 100k 100k
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xdut.xout.xmdp.nsg13_hv_nmos[vds], @n.xdut.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let const.gain_each[const.index] = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy $curplot

  * output density divided by the gain at the pins
  * The device terms go to a file for the post, which lists each group's share.
  noise v(outp, outn) vsp lin 1 100k 100k 1
  let const.wrong_each[const.index] = const.wrong_each[const.index] + vecmax(wrongstate(@n.xdut.xout.xmdp.nsg13_hv_nmos[vds], @n.xdut.xout.xmdn.nsg13_hv_nmos[vds], @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids], @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids], @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids], @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids], const.supply))
  let const.density_each[const.index] = vecmax(onoise_spectrum) / const.gain_each[const.index] * 1e9
  write noise_share_$share
  setplot const
  let density_here = density_each[index]
  let gain_here = gain_each[index]
  let wrong_here = wrong_each[index]
  echo "source_cm_share = $share en_nv_run = $&density_here pin_gain = $&gain_here wrong states $&wrong_here"
  echo "contributions cm_share_$share noise_share_$share"

  * DENSITY CURVE
  * The sweep makes a spectrum plot and then an integrated one, which becomes current.
  noise v(outp, outn) vsp dec 10 10 10meg
  setplot previous
  set wr_vecnames
  wrdata noise_curve_$share onoise_spectrum
  destroy all
  setplot const
  let index = index + 1
end

* VOID ON A MISSING OR WRONG STATE
let void = 0
let index = 0
while index < 3
  let density_here = density_each[index]
  let gain_here = gain_each[index]
  let wrong_here = wrong_each[index]
  if not (abs(density_here) < 1e98)
    let void = 1
  end
  if not (abs(gain_here) < 1e98)
    let void = 1
  end
  if not (wrong_here = 0)
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let worst = vecmax(density_each)
  echo "figure en_nv $&worst"
else
  print density_each gain_each wrong_each
  echo "void a source common mode has no density or reached a wrong state"
end
.endc
.end
