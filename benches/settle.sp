Mintrel settling: 1 V differential output step, rising and falling, at three source common modes
.include spice/mintrel.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 {vdd}
IREF VDDA IREF 10u
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* A 0.5125 V source step gives 0.5 V at the pins behind the 50 Ohm source resistors, so the output steps by 1 V.
.param cmshare=0.5
VCMS CM 0 {cmshare*vdd}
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

* STARTING GUESS
* Newton from zero loses its way in the two CMFB loops at some source common modes and ends in
* the transient operating point, which fails the bench. These are the design levels of the bias,
* cascode, summing and first-stage lines.
.nodeset v(xdut.tailn)=0.8 v(xdut.tailp)={vdd-0.87} v(xdut.vrefn)=0.96 v(xdut.vrefp)={vdd-0.89}
.nodeset v(xdut.vtop)={vdd-2.13} v(xdut.vcp)={vdd-2.35} v(xdut.vcn)=2.22
.nodeset v(xdut.foldtopp)={vdd-1.18} v(xdut.foldtopn)={vdd-1.18} v(xdut.foldbotp)=1.23 v(xdut.foldbotn)=1.23
.nodeset v(xdut.cmctl)=1.2 v(xdut.vpl)={vdd-1.3}
.nodeset v(xdut.sump)={(2*cmshare+0.5)*vdd/3} v(xdut.sumn)={(2*cmshare+0.5)*vdd/3}
.nodeset v(xdut.firstp)={vdd/2} v(xdut.firstn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.options method=gear reltol=1e-4 itl1=1000
.save v(inp) v(inn) v(outp) v(outn)

.control
let worst = 0
let failed = 0
foreach share 0 0.5 1
  alterparam cmshare = $share
  reset
  tran 0.2n 3u 0 0.5n
  let vout = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2
  meas tran supply avg v(inp) from=0.5u to=0.95u
  meas tran idle_cm avg vocm from=0.5u to=0.95u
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
  if abs(size - 1) > 0.05
    let failed = 1
  end
  if rise_ns > worst
    let worst = rise_ns
  end
  if fall_ns > worst
    let worst = fall_ns
  end
end
if failed = 0
  echo "figure t_settle_ns $&worst"
end
.endc
.end
