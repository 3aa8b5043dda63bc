input_pairs block bench, transconductance of each pair at three source common modes
.include spice/bias.spice
.include spice/input_pairs.spice

.param vdd=3.3
.param vcm=1.65
.param vdiff=0

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
iref vdda iref 10u
rref vdda iref 10meg
cref vdda iref 1p
xbias iref tailn tailp vtop vcp vcn vrefn vrefp vdda 0 bias

* FOLDING NODES
* The cascode sources of the folded stage hold the drains, at the levels
* they take in the amplifier at mid supply.
vtopp foldtopp 0 {vdd-1.2}
vtopn foldtopn 0 {vdd-1.2}
vbotp foldbotp 0 1.0
vbotn foldbotn 0 1.0

* INPUTS
* The 2 kOhm input resistors of the feedback network feed the gates.
vinp drivep 0 {vcm+vdiff/2}
vinn driven 0 {vcm-vdiff/2}
rinp drivep sump 2k
rinn driven sumn 2k

xdut sump sumn foldtopp foldtopn foldbotp foldbotn ncs pcs tailn tailp vdda 0 input_pairs

.control
set failed = 0
op
let supply = v(vdda)
set vdd_now = "$&supply"
destroy all
let gm_least = 1e3
let step = 4m

* COMMON-MODE SWEEP
* Both pairs conduct from 0.4 to 0.6 of VDDA at every corner; the switches
* take over outside. gm is taken from two operating points 4 mV apart. Each
* op plot is destroyed once read, so that a failed op is seen as no new plot.
foreach share 0.4 0.5 0.6
  let level = $share * $vdd_now
  let n_out = 0
  let p_out = 0
  foreach sign -1 1
    alterparam vcm = $&level
    let half = $sign * step / 2
    alterparam vdiff = $&half
    reset
    op
    strcmp fresh "$curplot" const
    if $fresh = 0
      set failed = 1
      echo "operating point failed at $share of VDDA"
    else
      let n_diff = i(vtopn) - i(vtopp)
      let p_diff = i(vbotn) - i(vbotp)
      let n_out = n_out + $sign * n_diff
      let p_out = p_out + $sign * p_diff
    end
    destroy all
  end
  let gm_n = n_out / step
  let gm_p = p_out / step
  let gm_sum = gm_n + gm_p
  echo "at $share of VDDA: gm_n $&gm_n gm_p $&gm_p"
  if gm_sum lt gm_least
    let gm_least = gm_sum
  end
  if $share = 0.5
    let gm_n_mid = gm_n
    let gm_p_mid = gm_p
  end
end

* FIGURES
* A failed operating point voids the run.
if $failed = 0
  let gm_least_ms = 1e3 * gm_least
  let gm_n_ms = 1e3 * gm_n_mid
  let gm_p_ms = 1e3 * gm_p_mid
  echo "gm_least_ms = $&gm_least_ms"
  echo "gm_n_ms = $&gm_n_ms"
  echo "gm_p_ms = $&gm_p_ms"
end
.endc

.end
