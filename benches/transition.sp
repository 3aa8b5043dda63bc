Mintrel common-mode pulse in the middle of both switch transitions
.include spice/mintrel.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 pwl(0 0 10u {vdd})
IREF VDDA IREF pwl(0 0 10u 10u)
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* The first run ramps the source common mode at 20 mV/us to find where each switch carries half
* its tail. Each later run holds that level and adds a 100 mV pulse of 0.5 us at 30 us.
.param ramp=1 level=0 pulse=0.1
VCMS CM 0 pwl(0 0 10u {(1-ramp)*level} 20u {(1-ramp)*level} 30u {(1-ramp)*level} 30.001u {(1-ramp)*(level+pulse)}
+ 30.5u {(1-ramp)*(level+pulse)} 30.501u {(1-ramp)*level} 180u {(1-ramp)*level+ramp*vdd})
VSP SP CM 0
VSN SN CM 0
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

XDUT INP INN OUTP OUTN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA 0 mintrel
.options method=gear reltol=1e-4 itl1=1000
.save v(cm) v(outp) v(outn) v(vdda)
.save @n.xdut.xswitch.xmsn.nsg13_hv_nmos[ids] @n.xdut.xswitch.xmsp.nsg13_hv_pmos[ids]

.control
setplot const
let levels = vector(2)
let residual_most = 0
let failed = 0

* transition midpoints from the ramp
alterparam ramp = 1
reset
tran 50n 180u uic
meas tran time_n when @n.xdut.xswitch.xmsn.nsg13_hv_nmos[ids] = 55u td=31u fall=1
meas tran time_p when @n.xdut.xswitch.xmsp.nsg13_hv_pmos[ids] = 55u td=31u rise=1
meas tran level_n find v(cm) at=time_n
meas tran level_p find v(cm) at=time_p
let const.levels[0] = level_n
let const.levels[1] = level_p
echo "transition_levels_v = $&level_n $&level_p"

foreach index 0 1
  setplot const
  let level = levels[$index]
  alterparam ramp = 0
  alterparam level = $&level
  reset
  tran 20n 51u uic
  let vocm = (v(outp) + v(outn)) / 2
  meas tran supply avg v(vdda) from=25u to=29.9u
  meas tran before avg vocm from=25u to=29.9u
  meas tran high max vocm from=40.5u to=50.5u
  meas tran low min vocm from=40.5u to=50.5u
  meas tran switch_n avg @n.xdut.xswitch.xmsn.nsg13_hv_nmos[ids] from=25u to=29.9u
  meas tran switch_p avg @n.xdut.xswitch.xmsp.nsg13_hv_pmos[ids] from=25u to=29.9u
  let residual = (high - low) * 1000
  echo "level_v = $&level switch_currents_ua = $&switch_n $&switch_p output_cm_v = $&before residual_mv_run = $&residual"
  set wrong_run = 0
  if abs(before - supply / 2) > 0.1
    set wrong_run = 1
  end
  set residual_run = "$&residual"
  setplot const
  if $wrong_run
    let failed = 1
  end
  if $residual_run > residual_most
    let residual_most = $residual_run
  end
end

* A common mode away from VDDA/2 before the pulse is a wrong state, so no figure.
if failed = 0
  echo "cm_residual_mv = $&residual_most"
end
.endc
.end
