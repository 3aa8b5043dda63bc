Mintrel function: closed-loop gain at source common mode 0, VDDA/2 and VDDA
.include spice/mintrel.spice

* SUPPLY AND REFERENCE
VDD VDDA 0 pwl(0 0 10u {vdd})
IREF VDDA IREF pwl(0 0 10u 10u)
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* A 1 V differential input step (0.25 V each way), 1 ns edges, 50 Ohm per side.
.param cmshare=0
VCMS CM 0 pwl(0 0 10u {cmshare*vdd})
VSP SP CM pwl(0 0 40u 0 40.001u 0.125 60u 0.125 60.001u -0.125)
VSN SN CM pwl(0 0 40u 0 40.001u -0.125 60u -0.125 60.001u 0.125)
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
.save v(inp) v(inn) v(outp) v(outn) v(vdda) v(xdut.firstp) v(xdut.firstn)
.save @n.xdut.xfold.xmcpp.nsg13_hv_pmos[ids] @n.xdut.xfold.xmcpn.nsg13_hv_pmos[ids]
.save @n.xdut.xfold.xmcnp.nsg13_hv_nmos[ids] @n.xdut.xfold.xmcnn.nsg13_hv_nmos[ids]
.save @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] @n.xdut.xout.xmdn.nsg13_hv_nmos[ids]

.control
foreach share 0 0.5 1
  alterparam cmshare = $share
  reset
  tran 20n 80u uic

  * idle state before the step
  meas tran supply avg v(vdda) from=35u to=39.9u
  meas tran vocm_p avg v(outp) from=35u to=39.9u
  meas tran vocm_n avg v(outn) from=35u to=39.9u
  let vocm = (v(outp) + v(outn)) / 2
  meas tran vocm_high max vocm from=35u to=39.9u
  meas tran vocm_low min vocm from=35u to=39.9u
  meas tran first_p avg v(xdut.firstp) from=35u to=39.9u
  meas tran cascode_top_p avg @n.xdut.xfold.xmcpp.nsg13_hv_pmos[ids] from=35u to=39.9u
  meas tran cascode_top_n avg @n.xdut.xfold.xmcpn.nsg13_hv_pmos[ids] from=35u to=39.9u
  meas tran cascode_bottom_p avg @n.xdut.xfold.xmcnp.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran cascode_bottom_n avg @n.xdut.xfold.xmcnn.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran driver_p avg @n.xdut.xout.xmdp.nsg13_hv_nmos[ids] from=35u to=39.9u
  meas tran driver_n avg @n.xdut.xout.xmdn.nsg13_hv_nmos[ids] from=35u to=39.9u

  * gain from the pin voltages
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  meas tran vin_high avg vin from=55u to=59.9u
  meas tran vout_high avg vout from=55u to=59.9u
  meas tran vin_low avg vin from=75u to=79.9u
  meas tran vout_low avg vout from=75u to=79.9u
  let gain_run = (vout_high - vout_low) / (vin_high - vin_low)
  let cm_error = abs((vocm_p + vocm_n) / 2 - supply / 2) * 1000

  * A latched, railed or oscillating state prints no figure.
  let settled = 1
  if vocm_high - vocm_low > 0.01
    let settled = 0
  end
  if abs((vocm_p + vocm_n) / 2 - supply / 2) > 0.2
    let settled = 0
  end
  if driver_p < 50u
    let settled = 0
  end
  if driver_n < 50u
    let settled = 0
  end
  echo "source_cm_share = $share"
  echo "branch_currents_ua = $&cascode_top_p $&cascode_top_n $&cascode_bottom_p $&cascode_bottom_n" 
  echo "driver_currents_ua = $&driver_p $&driver_n"
  if settled
    echo "gain = $&gain_run"
    echo "vocm_error_mv = $&cm_error"
  else
    echo "final state is not the intended one"
  end
end
.endc
.end
