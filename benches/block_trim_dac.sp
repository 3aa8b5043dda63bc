trim_dac block bench, 63 codes by operating point
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/trim_dac.spice

.param vdd=3.3
.param vfold=2.1
.param sign=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* SUPPLIES
* The block has its own supply source so that the dumped current can be read
* apart from the reference.
vdda vdda 0 {vdd}
vdut vdut 0 {vdd}

* TAIL BIAS
iref vdda tailn 10u
xdiode tailn tailn 0 0 sg13_hv_nmos w=10u l=2u

* FOLDING NODES
vfoldp foldtopp 0 {vfold}
vfoldn foldtopn 0 {vfold}

* TRIM PINS
vtrim5 drive5 0 {sign*vdd}
vtrim4 drive4 0 {bit4*vdd}
vtrim3 drive3 0 {bit3*vdd}
vtrim2 drive2 0 {bit2*vdd}
vtrim1 drive1 0 {bit1*vdd}
vtrim0 drive0 0 {bit0*vdd}
rtrim5 drive5 trim5 1k
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

xdac foldtopp foldtopn tailn trim5 trim4 trim3 trim2 trim1 trim0 vdut 0 trim_dac

.control
let gm_in = 0.66m
let code = -31
set failed = 0
set monotonic = 1
set drifted = 0
set step_max = 0

* CODE SWEEP
* Code c >= 0 sinks from FOLDTOPP (TRIM5 = 0), c < 0 from FOLDTOPN. The output
* is taken as the FOLDTOPP sink less the FOLDTOPN sink, so it rises with code.
* Each op plot is destroyed once read, so that the loop vectors stay in const
* and a failed op is seen as no new plot.
while code le 31
  let magnitude = abs(code)
  let sign_bit = code lt 0
  let b0 = magnitude - 2*floor(magnitude/2)
  let b1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let b2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let b3 = floor(magnitude/8) - 2*floor(magnitude/16)
  let b4 = floor(magnitude/16)
  alterparam sign = $&sign_bit
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  set code_now = $&code
  op
  strcmp fresh "$curplot" const
  if $fresh = 0
    set failed = 1
    echo "operating point failed at code $code_now"
  else
    let output = i(vfoldn) - i(vfoldp)
    let total = -i(vfoldp) - i(vfoldn) - i(vdut)
    if $code_now = -31
      set output_low = $&output
      set total_first = $&total
    else
      let step = output - $output_last
      if step le 0
        set monotonic = 0
        echo "step at code $code_now is not positive"
      end
      if step gt $step_max
        set step_max = $&step
      end
      if abs(total - $total_first) gt 0.01*$total_first
        set drifted = 1
        echo "array current moved at code $code_now"
      end
    end
    set output_last = $&output
  end
  destroy all
  let code = $code_now + 1
end

* FIGURES
* Every unit must carry its current at every code, and the output must rise
* with code. A run that breaks either prints no figure.
if $failed = 0 and $monotonic = 1 and $drifted = 0
  let unit_na = 1e9*($output_last - $output_low)/62
  let step_max_na = 1e9*$step_max
  let step_max_mv = 1e3*1.5*$step_max/gm_in
  let fullscale_na = 1e9*($output_last - $output_low)/2
  echo "unit_na = $&unit_na"
  echo "step_max_na = $&step_max_na"
  echo "step_max_mv = $&step_max_mv"
  echo "fullscale_na = $&fullscale_na"
end
.endc

.end
