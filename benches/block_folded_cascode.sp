folded_cascode block bench, transconductance of the first stage into held outputs
.include spice/bias.spice
.include spice/input_pairs.spice
.include spice/folded_cascode.spice

.param vdd=3.3
.param vdiff=0

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
iref vdda iref 10u
rref vdda iref 10meg
cref vdda iref 1p
xbias iref tailn tailp vtop vcp vcn vrefn vrefp vdda 0 bias

* LOOP 1 STAND-IN
* The detector's diode with its degeneration, at its quarter of the 128 uA sink.
icmctl vdda cmctl 32u
xmcd cmctl cmctl scd 0 sg13_hv_nmos w=18u l=1u ng=3
xrcd scd 0 0 rppd w=2u l=77u

* OUTPUT STAGE
* The followers' gates are held at mid supply, so the outputs take the
* stage's signal current.
vfirstp firstp 0 {vdd/2}
vfirstn firstn 0 {vdd/2}

* INPUTS
vinp drivep 0 {vdd/2+vdiff/2}
vinn driven 0 {vdd/2-vdiff/2}
rinp drivep sump 2k
rinn driven sumn 2k

xpairs sump sumn foldtopp foldtopn foldbotp foldbotn ncs pcs tailn tailp vdda 0 input_pairs
xdut foldtopp foldtopn foldbotp foldbotn firstp firstn vtop vcp vcn cmctl tracktop trackbot tailn tailp vdda 0 folded_cascode

.control
set failed = 0
let out = 0
let step = 4m

* DIFFERENTIAL STEP
* gm is taken from two operating points 4 mV apart. Each op plot is
* destroyed once read, so that a failed op is seen as no new plot.
foreach sign -1 1
  let half = $sign * step / 2
  alterparam vdiff = $&half
  reset
  op
  strcmp fresh "$curplot" const
  if $fresh = 0
    set failed = 1
    echo "operating point failed at step sign $sign"
  else
    let diff = i(vfirstn) - i(vfirstp)
    set read = "$&diff"
    destroy all
    let out = out + $sign * $read
  end
end

* FIGURES
if $failed = 0
  let gm_stage_ms = 1e3 * out / step
  echo "gm_stage_ms = $&gm_stage_ms"
end
.endc

.end
