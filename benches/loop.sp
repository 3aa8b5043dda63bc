Mintrel loop gain: differential and common-mode loops over the source common-mode sweep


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
.nodeset v(vtop)={vdd-2.13} v(vcp)={vdd-2.35} v(vcn)=2.22
.nodeset v(foldtopp)={vdd-1.18} v(foldtopn)={vdd-1.18} v(foldbotp)=1.23 v(foldbotn)=1.23
.nodeset v(cmctl)=1.2 v(cmctla)=1.2 v(vpl)={vdd-1.3} v(vpla)={vdd-1.3}
.nodeset v(sumpa)={(2*cmlevel+vdd/2)/3} v(sumna)={(2*cmlevel+vdd/2)/3} v(sumpf)={(2*cmlevel+vdd/2)/3} v(sumnf)={(2*cmlevel+vdd/2)/3}
.nodeset v(firstp)={vdd/2} v(firstn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.options method=gear reltol=1e-4 itl1=1000

.control
op
set opplot = $curplot
setplot const
let supply = {$opplot}.v(vdda)
let step = 0.1
let points = floor(supply / step + 1e-6) + 1
let index = 0
let dc_gain_least = 1e9
let ugb_least = 1e12
let ugb_most = 0
let pm_diff_least = 1e9
let pm_loop1_least = 1e9
let pm_loop2_least = 1e9
let switch_loop_most = 0
let failed = 0

while index < points
  let cm = index * step
  * a fresh circuit at each level, since an operating point that starts from the last level's can lose its way
  alterparam cmlevel = $&cm
  reset

  * switch loop gain from the operating point
  op
  let gm_nswitch = @n.xswitch.xmsn.nsg13_hv_nmos[gm]
  let gm_npair = @n.xpairs.xmnp.nsg13_hv_nmos[gm] + @n.xpairs.xmnn.nsg13_hv_nmos[gm]
  let gm_pswitch = @n.xswitch.xmsp.nsg13_hv_pmos[gm]
  let gm_ppair = @n.xpairs.xmpp.nsg13_hv_pmos[gm] + @n.xpairs.xmpn.nsg13_hv_pmos[gm]
  let switch_loop = 9 * gm_nswitch / (gm_nswitch + gm_npair) * gm_pswitch / (gm_pswitch + gm_ppair)
  let vocm_op = (v(outp) + v(outn)) / 2
  set switch_loop = "$&switch_loop"
  set vocm_op = "$&vocm_op"

  * differential loop, voltage then current injection
  alter vip acmag = 1
  alter vin acmag = 1
  ac dec 20 1 1g
  let va1 = (v(sumpa) - v(sumna)) / 2
  let vx1 = (v(sumpf) - v(sumnf)) / 2
  set voltage_plot = $curplot
  alter vip acmag = 0
  alter vin acmag = 0
  alter iip acmag = 1
  alter iin acmag = 1
  ac dec 20 1 1g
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
  set pm_diff_run = "$&margin"
  alter iip acmag = 0
  alter iin acmag = 0

  * open-loop gain with the loop closed by the network
  alter vsp acmag = 0.5
  alter vsn acmag = 0.5
  ac dec 20 1 1g
  let open_gain = (v(outp) - v(outn)) / (v(sumpa) - v(sumna))
  let open_gain_db = db(open_gain)
  meas ac dc_gain find open_gain_db at=1
  meas ac ugb when open_gain_db = 0 fall=1
  set dc_gain_run = "$&dc_gain"
  set ugb_run = "$&ugb"
  alter vsp acmag = 0
  alter vsn acmag = 0

  * loop 1
  alter vl1 acmag = 1
  ac dec 20 1 1g
  let va1 = v(cmctla)
  let vx1 = v(cmctl)
  set voltage_plot = $curplot
  alter vl1 acmag = 0
  alter il1 acmag = 1
  ac dec 20 1 1g
  let ia = -i(vl1)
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
  set pm_one_run = "$&margin"
  alter il1 acmag = 0

  * loop 2
  alter vl2 acmag = 1
  ac dec 20 1 1g
  let va1 = v(vpla)
  let vx1 = v(vpl)
  set voltage_plot = $curplot
  alter vl2 acmag = 0
  alter il2 acmag = 1
  ac dec 20 1 1g
  let ia = -i(vl2)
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
  set pm_two_run = "$&margin"
  alter il2 acmag = 0

  * bookkeeping in the constants plot, which every analysis can see
  setplot const
  echo "step cm=$&cm switch_loop=$switch_loop dc_gain=$dc_gain_run ugb=$ugb_run pm_diff=$pm_diff_run pm_loop1=$pm_one_run pm_loop2=$pm_two_run"
  if abs($vocm_op - supply / 2) > 0.1
    let failed = 1
    echo "operating point off at source cm $&cm: output cm $vocm_op"
  end
  * a bench that has met a wrong state prints no figure, so the remaining levels are skipped
  if failed = 1
    break
  end
  if $switch_loop > switch_loop_most
    let switch_loop_most = $switch_loop
  end
  if $dc_gain_run < dc_gain_least
    let dc_gain_least = $dc_gain_run
  end
  if $ugb_run < ugb_least
    let ugb_least = $ugb_run
  end
  if $ugb_run > ugb_most
    let ugb_most = $ugb_run
  end
  if $pm_diff_run < pm_diff_least
    let pm_diff_least = $pm_diff_run
  end
  if $pm_one_run < pm_loop1_least
    let pm_loop1_least = $pm_one_run
  end
  if $pm_two_run < pm_loop2_least
    let pm_loop2_least = $pm_two_run
  end
  let index = index + 1
end

let ugb_mhz = ugb_least / 1e6
let ugb_spread = 100 * (ugb_most - ugb_least) / ugb_least
echo "switch_loop_gain_most = $&switch_loop_most"
if failed = 0
  echo "figure dc_gain_db $&dc_gain_least"
  echo "figure ugb_mhz $&ugb_mhz"
  echo "figure ugb_spread_pct $&ugb_spread"
  echo "figure pm_diff_deg $&pm_diff_least"
  let pm_cm_least = pm_loop1_least
  if pm_loop2_least < pm_cm_least
    let pm_cm_least = pm_loop2_least
  end
  echo "pm_loop1_deg = $&pm_loop1_least pm_loop2_deg = $&pm_loop2_least"
  echo "figure pm_cm_deg $&pm_cm_least"
end
.endc
.end
