current_switch block bench, tail current steered into each pair at the rails
.include spice/bias.spice
.include spice/input_pairs.spice
.include spice/current_switch.spice

.param vdd=3.3
.param share=0.5

* SUPPLY AND REFERENCE
* The switch loop has more than one operating point, so every state is the
* one that a 10 us power-up reaches.
vdda vdda 0 pwl(0 0 10u {vdd})
iref vdda iref pwl(0 0 10u 10u)
rref vdda iref 10meg
cref vdda iref 1p
xbias iref tailn tailp vtop vcp vcn vrefn vrefp vdda 0 bias

* FOLDED STAGE
* The cascode sources hold the pair drains, and the tracking outputs sit
* where the folded stage's tracking diodes put them.
vtopp foldtopp 0 pwl(0 0 10u {vdd-1.2})
vtopn foldtopn 0 pwl(0 0 10u {vdd-1.2})
vbotp foldbotp 0 pwl(0 0 10u 1.0)
vbotn foldbotn 0 pwl(0 0 10u 1.0)
vtracktop tracktop 0 pwl(0 0 10u {vdd-1.2})
vtrackbot trackbot 0 pwl(0 0 10u 1.0)

* INPUTS
* Source common mode as a share of VDDA, through the 2 kOhm input resistors.
vin drive 0 pwl(0 0 10u {share*vdd})
rinp drive sump 2k
rinn drive sumn 2k

xpairs sump sumn foldtopp foldtopn foldbotp foldbotn ncs pcs tailn tailp vdda 0 input_pairs
xdut ncs pcs vrefn vrefp tracktop trackbot tailn tailp vdda 0 current_switch
.save i(vtopp) i(vtopn) i(vbotp) i(vbotn)

.control
set failed = 0
let n_tail = 0*vector(3)
let p_tail = 0*vector(3)
let index = 0

* COMMON-MODE POINTS
* Each pair's tail is read as the sum of its drain currents, 10 us after the
* power-up has settled. Each plot is destroyed once read, so that a failed run is seen as
* no new plot.
foreach level 0 0.5 1
  alterparam share = $level
  reset
  tran 20n 20u uic
  strcmp fresh "$curplot" const
  if $fresh = 0
    set failed = 1
    echo "transient failed at $level of VDDA"
  else
    let n_sum = -i(vtopp) - i(vtopn)
    let p_sum = i(vbotp) + i(vbotn)
    let last = length(n_sum) - 1
    let n_now = n_sum[last]
    let p_now = p_sum[last]
    set n_read = "$&n_now"
    set p_read = "$&p_now"
    echo "at $level of VDDA: n pair $n_read A, p pair $p_read A"
    destroy all
    let n_tail[index] = $n_read
    let p_tail[index] = $p_read
  end
  let index = index + 1
end

* FIGURES
* The boost is the pair's tail at the rail where the other pair is off, over
* its tail at mid supply.
if $failed = 0
  let boost_n = n_tail[2] / n_tail[1]
  let boost_p = p_tail[0] / p_tail[1]
  let boost_least = boost_n
  if boost_p lt boost_n
    let boost_least = boost_p
  end
  echo "boost_n = $&boost_n"
  echo "boost_p = $&boost_p"
  echo "boost_least = $&boost_least"
end
.endc

.end
