Mintrel loop gain: differential and common-mode loops over the source common-mode sweep
.include benches/sense.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 {vdd}
IREF VDDA IREF 10u
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
.param cmlevel=0
VCMS CM 0 {cmlevel}
VSP SP CM dc 0 ac 0
VSN SN CM dc 0 ac 0 180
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

* MACRO WITH ITS LOOPS OPEN FOR INJECTION
* The blocks are wired as in the top subcircuit, with a zero-volt source and a current source at each break.
XBIAS IREF TAILN TAILP VTOP VCP VCN VREFN VREFP VDDA 0 bias
XPAIRS SUMPA SUMNA FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN NCS PCS TAILN TAILP VDDA 0 input_pairs
XSWITCH NCS PCS VREFN VREFP TRACKTOP TRACKBOT TAILN TAILP VDDA 0 current_switch
XFOLD FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN FIRSTP FIRSTN VTOP VCP VCN CMCTLA TRACKTOP TRACKBOT TAILN TAILP VDDA 0 folded_cascode
XOUT FIRSTP FIRSTN OUTP OUTN VPLA TAILN VDDA 0 output_stage
XCMFB FIRSTP FIRSTN OUTP OUTN CMCTL VPL TAILN TAILP VDDA 0 cmfb
XDAC FOLDTOPP FOLDTOPN TAILN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA 0 trim_dac
XFEEDBACK INP INN SUMPF SUMNF OUTP OUTN 0 feedback

* SENSE REPLICAS
* Switches and tails at the sizes of XMSN and XMSP in current_switch and XMTN and XMTP in input_pairs
XSENSE_SWITCH_MSN xswitch.nswitch vrefn ncs 0 sense_nmos w=165u l=0.5u ng=11
XSENSE_SWITCH_MSP xswitch.pswitch vrefp pcs pcs sense_pmos w=396u l=0.5u ng=11
XSENSE_PAIRS_MTN ncs tailn 0 0 sense_nmos w=110u l=2u ng=11
XSENSE_PAIRS_MTP pcs tailp vdda vdda sense_pmos w=330u l=2u ng=11
* Input pairs at the sizes of XMNP, XMNN, XMPP and XMPN in input_pairs
XSENSE_PAIRS_MNP foldtopp sumpa ncs 0 sense_nmos w=68u l=6u ng=4
XSENSE_PAIRS_MNN foldtopn sumna ncs 0 sense_nmos w=68u l=6u ng=4
XSENSE_PAIRS_MPP foldbotp sumpa pcs pcs sense_pmos w=140u l=2.85u ng=4
XSENSE_PAIRS_MPN foldbotn sumna pcs pcs sense_pmos w=140u l=2.85u ng=4

* DIFFERENTIAL BREAK AT THE SUMMING NODES
VIP SUMPA SUMPF dc 0 ac 0
VIN SUMNA SUMNF dc 0 ac 0 180
IIP 0 SUMPF dc 0 ac 0
IIN 0 SUMNF dc 0 ac 0 180

* LOOP 1 BREAK AT THE DETECTOR OUTPUT
VL1 CMCTLA CMCTL dc 0 ac 0
IL1 0 CMCTL dc 0 ac 0

* LOOP 2 BREAK AT THE ERROR AMPLIFIER OUTPUT
VL2 VPLA VPL dc 0 ac 0
IL2 0 VPL dc 0 ac 0

* STARTING GUESS
* Newton from zero loses its way in the two CMFB loops at some source common modes and ends in
* the transient operating point, which fails the bench. These are the design levels of the bias,
* cascode, summing and first-stage lines.
.nodeset v(tailn)=0.8 v(tailp)={vdd-0.87} v(vrefn)=0.96 v(vrefp)={vdd-0.89}
.nodeset v(vtop)={vdd-1.64} v(vcp)={vdd-1.99} v(vcn)=2.22
.nodeset v(foldtopp)={vdd-0.94} v(foldtopn)={vdd-0.94} v(foldbotp)=1.23 v(foldbotn)=1.23
.nodeset v(cmctl)=1.66 v(cmctla)=1.66 v(vpl)={vdd-1.3} v(vpla)={vdd-1.3}
.nodeset v(sumpa)={(2*cmlevel+vdd/2)/3} v(sumna)={(2*cmlevel+vdd/2)/3} v(sumpf)={(2*cmlevel+vdd/2)/3} v(sumnf)={(2*cmlevel+vdd/2)/3}
.nodeset v(firstp)={vdd/2} v(firstn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.options method=gear reltol=1e-4 itl1=1000

* SAVED VECTORS
* Only what the figures and the state checks read, so that the plots stay small.
.save v(vdda) v(cm) v(outp) v(outn) v(sumpa) v(sumna) v(sumpf) v(sumnf)
.save v(cmctla) v(cmctl) v(vpla) v(vpl) i(vip) i(vin) i(vl1) i(vl2)
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[gm] @n.xsense_switch_msp.xm.nsg13_hv_pmos[gm]
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mnp.xm.nsg13_hv_nmos[gm] @n.xsense_pairs_mnn.xm.nsg13_hv_nmos[gm]
.save @n.xsense_pairs_mpp.xm.nsg13_hv_pmos[gm] @n.xsense_pairs_mpn.xm.nsg13_hv_pmos[gm]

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
