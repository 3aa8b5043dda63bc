Mintrel noise: input-referred density at 100 kHz from .noise, three source common modes
.include spice/mintrel.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 {vdd}
IREF VDDA IREF 10u
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* The output density is referred to INP-INN by the gain at the pins, so the input source's choice does not matter.
* The 50 Ohm source resistors are noiseless to keep their noise out of the macro's figure.
.param cmshare=0.5
VCMS CM 0 {cmshare*vdd}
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

.control
let worst = 0
foreach share 0 0.5 1
  alterparam cmshare = $share
  reset

  * closed-loop gain at the pins
  ac lin 1 100k 100k
  let pin_gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set pin_gain = "$&pin_gain"

  * output density divided by the gain at the pins
  noise v(outp, outn) vsp lin 1 100k 100k
  let density_nv = onoise_spectrum / $pin_gain * 1e9
  set density_nv = "$&density_nv"
  setplot const
  echo "source_cm_share = $share en_nv_run = $density_nv pin_gain = $pin_gain"
  if $density_nv > worst
    let worst = $density_nv
  end
end
echo "figure en_nv $&worst"
.endc
.end
