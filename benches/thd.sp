Mintrel distortion: 2 Vpp differential output at 100 kHz, three source common modes
.include spice/mintrel.spice
.include benches/sense.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 {vdd}
IREF VDDA IREF 10u
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* 0.5125 V peak differential at the sources gives 0.5 V at the pins and 1 V peak at the output.
.param cmshare=0.5
VCMS CM 0 {cmshare*vdd}
VSP SP CM sin(0 0.25625 100k)
VSN SN CM sin(0 -0.25625 100k)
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
* Newton from zero loses its way in the two CMFB loops at some source common modes and ends in
* the transient operating point, which fails the bench. These are the design levels of the bias,
* cascode, summing and first-stage lines.
.nodeset v(xdut.tailn)=0.8 v(xdut.tailp)={vdd-0.87} v(xdut.vrefn)=0.96 v(xdut.vrefp)={vdd-0.89}
.nodeset v(xdut.vtop)={vdd-1.64} v(xdut.vcp)={vdd-1.99} v(xdut.vcn)=2.22
.nodeset v(xdut.foldtopp)={vdd-0.94} v(xdut.foldtopn)={vdd-0.94} v(xdut.foldbotp)=1.23 v(xdut.foldbotn)=1.23
.nodeset v(xdut.cmctl)=1.66 v(xdut.vpl)={vdd-1.3}
.nodeset v(xdut.sump)={(2*cmshare+0.5)*vdd/3} v(xdut.sumn)={(2*cmshare+0.5)*vdd/3}
.nodeset v(xdut.firstp)={vdd/2} v(xdut.firstn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.options method=gear reltol=1e-5 itl1=1000
.save v(outp) v(outn) v(vdda)
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]

.control
* RESULTS PRESET
* A source common mode that was never judged keeps 1e99 and voids the bench.
let thd_each = unitvec(3) * 1e99
let wrong_each = unitvec(3) * 1e99
let index = 0

foreach share 0 0.5 1
  setplot const
  alterparam cmshare = $share
  reset
  tran 4n 30u 10u 4n

  * state over the record
  let vocm_wave = (v(outp) + v(outn)) / 2
  meas tran supply avg v(vdda) from=10u to=30u
  meas tran vocm avg vocm_wave from=10u to=30u
  meas tran switch_n_most max @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] from=10u to=30u
  meas tran switch_p_most max @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids] from=10u to=30u
  meas tran tail_n_most max @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] from=10u to=30u
  meas tran tail_p_most max @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids] from=10u to=30u
  let wrong = 0
  if abs(vocm - supply / 2) > 0.025
    let wrong = 1
  end
  if (abs(switch_n_most) > 1.1 * abs(tail_n_most)) | (abs(switch_p_most) > 1.1 * abs(tail_p_most)) | ((abs(switch_n_most) > 5u) & (abs(switch_p_most) > 5u))
    let wrong = 1
  end

  echo "output common mode $&vocm V, switches at most $&switch_n_most $&switch_p_most A"
  let const.wrong_each[const.index] = wrong

  * harmonics 1 to 9 over the last two periods
  * The record's last point repeats its first one period on, and keeping it leaks the fundamental
  * into every harmonic (a clean sine read -78.5 dB of third harmonic at 0.3 rad of phase).
  linearize v(outp) v(outn)
  let last = length(time) - 2
  let vout = (v(outp) - v(outn))[0, last]
  let phase = 2 * pi * 100k * time[0, last]
  let fundamental = sqrt(mean(vout * cos(phase))^2 + mean(vout * sin(phase))^2)
  let harmonic_power = 0
  let order = 2
  while order <= 9
    let harmonic = sqrt(mean(vout * cos(order * phase))^2 + mean(vout * sin(order * phase))^2)
    let harmonic_power = harmonic_power + harmonic^2
    echo "harmonic cm_share $share order $&order amplitude $&harmonic"
    let order = order + 1
  end
  let thd_run = 10 * log10(harmonic_power) - 20 * log10(fundamental)
  let amplitude = 2 * fundamental
  echo "source_cm_share = $share thd_db_run = $&thd_run amplitude_v = $&amplitude"
  if abs(amplitude - 1) > 0.05
    let const.wrong_each[const.index] = 1
  end
  let const.thd_each[const.index] = thd_run
  destroy all
  setplot const
  let index = index + 1
end

* VOID ON A MISSING OR WRONG STATE
setplot const
let void = 0
let index = 0
while index < 3
  let thd_here = thd_each[index]
  let wrong_here = wrong_each[index]
  if not (abs(thd_here) < 1e98)
    let void = 1
  end
  if not (wrong_here = 0)
    let void = 1
  end
  let index = index + 1
end
if void = 0
  let worst = vecmax(thd_each)
  echo "figure thd_db $&worst"
else
  print thd_each wrong_each
  echo "void a source common mode was not judged or reached a wrong state"
end
.endc
.end
