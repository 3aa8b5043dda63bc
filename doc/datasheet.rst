Mintrel datasheet
=================

Mintrel is a fully differential ADC driver for the analog domain of a microcontroller on IHP
SG13G2. It is a hard macro on the 3.3 V sg13_hv devices and runs from VDDA = 3.0 to 3.6 V over
-40 to 105 C. It amplifies a differential source by 2, set by rppd input and feedback resistors
inside the macro, and drives a 2 pF cap_cmim sampling capacitor on each output with the outputs
at VDDA/2. The source common mode may sit anywhere from VSSA to VDDA. The input offset is trimmed
in production by a 6-bit sign-magnitude current DAC whose code is a static pin.

- Closed-loop gain 2 at the pins, 1.9994 to 1.9999 over the four sign-off corners.
- Rail-to-rail source common mode from complementary input pairs with a current switch and 1:3
  mirrors, which hold the unity-gain frequency within 25 % over the whole range.
- Input offset within 0.114 mV after trim on every one of 30 mismatch samples at tt, and within
  1.41 mV with the same code at source common mode 0 and VDDA.
- 1 V differential output step settled to 0.1 % within 77.2 ns at the slowest corner.
- Input-referred noise at most 23.5 nV/rtHz at 100 kHz, supply current 1.960 mA at tt.
- No logic, no clock and no power-down. The trim pins are static levels.

The figures in this list come from run C6 on the extracted core (see Electrical characteristics).

Every figure on this page names its run, and whether it comes from the extracted core, the
schematic or the model. "Extracted core" means the four drawn blocks (input_pairs,
current_switch, folded_cascode, trim_dac) as netlists that Magic extracted with wiring
capacitance, and bias, output_stage, cmfb and feedback as schematics with estimated wire loads.
The behavioural model's figures are marked as such.

Block diagram
-------------

.. code-block:: text

              Rin 2k          Rf 4k, Cf across
    INP ---/\/\/---+---------/\/\/------------------------------+
                   |  +-------------------+    +----------------+  |
                   +--| input_pairs       |==> | folded_cascode |==> output_stage ==+==> OUTP
                      |  n pair, p pair   |    |  summing and   |   follower, class A|==> OUTN
                   +--| current_switch    |    |  tracking      |   driver, Miller   |
                   |  +-------------------+    +--^---------^---+    ^ loads         |
    INN ---/\/\/---+---------/\/\/--------------- | ------- | ---------|-------------+
                                              trim_dac     cmfb: loop 1 on the first-stage outputs,
                                                                 loop 2 from the output sense to the loads
    IREF --> bias ==> tail, source, sink and cascode lines, switch references
    TRIM5..0 (static) --> trim_dac

The summing node on the INP side is fed back from OUTN, so OUTP-OUTN = 2 (INP-INN). Both input
pairs conduct around mid supply. Near either rail one pair is switched off and its tail current
is steered into the other pair through a 1:3 mirror, so the pair that is left carries four times
its current and keeps the total gm near constant. Tracking sources in the folded cascode follow
the steered current and keep both cascode branches balanced. Each output has a source follower
and a class-A common-source driver with Miller compensation. Loop 1 of the common-mode feedback
holds the first-stage outputs at a replica of follower and driver, which sets the drivers'
standing current near 390 uA, and loop 2 sets the outputs at VDDA/2 through the driver loads.
The trim DAC sinks up to 31 unit currents, mirrored from the input tail bias, from one of the
two top folding nodes.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Range
     - Function
   * - INP, INN
     - input
     - source common mode VSSA to VDDA, 0.5 V peak differential at the pins for the 2 Vpp output
       of the THD bench
     - Signal inputs, the far ends of the 2 kOhm input resistors.
   * - OUTP, OUTN
     - output
     - common mode VDDA/2, 2 Vpp differential as simulated
     - Outputs, each for a 2 pF sampling capacitor plus the feedback network.
   * - IREF
     - input
     - 10 uA sunk by the macro, pin near 0.8 V
     - Bias reference current from a high-impedance source on VDDA.
   * - TRIM5
     - input
     - static, VSSA or VDDA
     - Trim sign. TRIM5 = 0 raises OUTP-OUTN.
   * - TRIM4 to TRIM0
     - input
     - static, VSSA or VDDA
     - Trim magnitude, TRIM0 the LSB. Each pin drives one small HV inverter.
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - Analog supply.
   * - VSSA
     - supply
     - 0 V
     - Ground and substrate.

Application circuit
-------------------

The feedback network is inside the macro, so the application adds only the source, the
reference current and the sampling capacitors. Every bench builds this circuit:

- Source: one source per input through 50 Ohm, with 1 ns edges. The source impedance adds to the
  2 kOhm input resistor, so the gain from the source voltage is 4 kOhm / (2 kOhm + Rs), 1.951 for
  50 Ohm, while the gain at the pins stays 2. Unequal source impedances turn source common mode
  into differential error, so the two should match. The source also carries the network's DC
  current, (VDDA/2 - source common mode) / 6 kOhm per input, which is 0.3 mA at 3.6 V with the
  source common mode at a rail and typical resistors.
- Feedback network (inside the macro): Rin = 2 kOhm as two 1 kOhm rppd units and Rf = 4 kOhm as
  four units, all 4 um wide, with a cap_cmim of 28.3 um square (about 1.2 pF) across each Rf.
- Load: a cap_cmim of 36.5 um square (2 pF) from each output to VSSA. Other loads were not
  simulated.
- Reference: 10 uA from a current source on VDDA into IREF, with 10 MOhm and 1 pF in parallel as
  its source impedance.
- Trim pins: tied to VSSA or VDDA. The macro stores no code, so the levels come from outside it.
  The trim bench drives them through 1 kOhm.

Electrical characteristics
--------------------------

The runs behind the figures are:

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Run
     - Command
     - View
   * - C6
     - ``.ci/run`` on a clean clone of commit 98cbdc6 with an empty HOME, which runs
       ``signoff run`` on every configuration in signoff/ (the README's run C6)
     - extracted core, and the model in its rows

The table gives the figures of run C6 at the four sign-off corners (tt at 3.3 V and 27 C,
ss_3v0_105c, ss_3v0_m40c and ff_3v6_m40c). "Least" and "greatest" are taken over those corners
and "typical" is tt. A figure that a row names at tt alone, or on 30 mismatch samples at tt, stands
in the typical column. Limits are the specification's, except the rows marked as the project's
own.

.. list-table::
   :header-rows: 1
   :widths: 22 26 9 9 9 13 12

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Limit
     - Source
   * - Closed-loop gain (V/V)
     - at the pins, source common mode 0, VDDA/2 and VDDA
     - 1.9994
     - 1.9998
     - 1.9999
     - 1.99 to 2.01
     - C6, extracted
   * - Output common-mode error (mV)
     - greatest over those three common modes
     - 7.1
     - 7.2
     - 7.4
     - at most 25
     - C6, extracted
   * - Start-up time (us)
     - 10 us VDDA ramp, IREF ramped up in 1 us from 1 us, or from 12 us
     - 13.7
     - 13.9
     - 14.1
     - at most 20
     - C6, extracted
   * - Open-loop gain (dB)
     - least over source common mode, network and loads attached
     - 80.6
     - 88.9
     - 91.9
     - at least 70
     - C6, extracted
   * - Unity-gain frequency of A (MHz)
     - least over source common mode in 0.1 V steps
     - 41.0
     - 57.5
     - 78.4
     - at least 30
     - C6, extracted
   * - Unity-gain spread (%)
     - over the same sweep
     - 17.5
     - 17.8
     - 22.5
     - at most 25
     - C6, extracted
   * - Differential phase margin (deg)
     - gain 2, least over the sweep
     - 65.0
     - 68.2
     - 71.2
     - at least 55
     - C6, extracted
   * - Common-mode phase margin (deg)
     - lower of the two loops, least over the sweep
     - 46.9
     - 51.8
     - 55.9
     - at least 45
     - C6, extracted
   * - Settling time (ns)
     - 1 V differential output step to 0.1 %, rising and falling, greatest over three common modes
     - 46.5
     - 58.0
     - 77.2
     - at most 200
     - C6, extracted
   * - THD (dB)
     - 2 Vpp differential output, 100 kHz, worst of three common modes, tt only
     -
     - -116.6
     -
     - at most -66
     - C6, extracted
   * - Input-referred noise (nV/rtHz)
     - 100 kHz, from .noise, greatest over three common modes
     - 15.0
     - 18.7
     - 23.5
     - at most 25
     - C6, extracted
   * - Supply current (mA)
     - idle, less the network current, greatest over three common modes, tt only
     -
     - 1.960
     -
     - at most 2
     - C6, extracted
   * - Trim step (mV)
     - greatest change between adjacent codes, input-referred
     - 0.194
     - 0.244
     - 0.308
     - at most 0.4
     - C6, extracted
   * - Offset before trim (mV)
     - mean - 3 sigma and mean + 3 sigma of 30 samples (the project's own row)
     -
     - -1.68 to 1.86
     -
     - within 5.8
     - C6, extracted
   * - Offset after trim (mV)
     - 27 C, inputs shorted at VDDA/2, greatest of 30 samples
     -
     - 0.114
     -
     - at most 0.6
     - C6, extracted
   * - Offset after trim at -40 and 105 C (mV)
     - code found at 27 C, greatest of 30 samples
     -
     - 0.269
     -
     - at most 2
     - C6, extracted
   * - Offset drift after trim (uV/C)
     - stretch row, greatest of 30 samples
     -
     - 3.00
     -
     - at most 5
     - C6, extracted
   * - Offset after trim at the rails (mV)
     - code found at VDDA/2, inputs shorted at source common mode 0 and VDDA, 27 C, greatest of
       30 samples (the project's own row)
     -
     - 1.41
     -
     - at most 1.5
     - C6, extracted
   * - Common-mode rejection (dB)
     - from the offsets at source common mode 0 and VDDA above, least and median of 30 samples
     - 62.7
     - 70.4
     -
     - none
     - C6, extracted
   * - Model pre-trim offset against transistors (mV)
     - each of 30 seeds at tt
     - 0.0005
     -
     - 0.035
     - at most 0.3
     - C6, model against extracted
   * - Model offset at the rails against transistors (mV)
     - stretch row, source common mode 0 and VDDA, code 0, each of 30 seeds at tt
     - 0.006
     -
     - 0.041
     - at most 0.3
     - C6, model against extracted
   * - Model THD (dB)
     - stretch row, 2 Vpp, 100 kHz, tt
     -
     - -122.7
     -
     - at most -80
     - C6, model
   * - Saturation margin (mV)
     - least VDS - VDSAT over the folded-cascode stack and drivers (the project's own row)
     - 119.9
     - 156.6
     - 156.6
     - at least 100
     - C6, extracted
   * - Switch loop gain 9 x y
     - greatest over 20 mV sweeps both ways (the project's own row)
     - 4.1e-18
     - 2.3e-8
     - 0.0027
     - at most 0.5
     - C6, extracted
   * - Common-mode pulse residual (mV)
     - 100 mV pulse at each switch transition (the project's own row)
     - 0
     - 0
     - 0
     - at most 1
     - C6, extracted
   * - Output common-mode error at the rails (mV)
     - trim code 0, greatest of 30 samples (the project's own row)
     -
     - 11.9
     -
     - at most 25
     - C6, extracted
   * - Driver standing current (uA)
     - source common mode 0 and VDDA, 30 samples (the project's own rows)
     -
     - 335 to 453
     -
     - 300 to 500
     - C6, extracted

The macro settles only once IREF is present, so with a later reference the start-up time counts
from IREF reaching 10 uA. In the bench's later case IREF reaches 10 uA at 13 us, and each start-up
figure above is the greatest over both cases, so in run C6 the outputs settled at most 0.7, 0.9
and 1.1 us (least, typical and greatest) after IREF reached 10 uA.

The model rows compare the behavioural model (doc/model.rst) with the transistors. The model is
fitted once at tt from the nominal macro and single devices, and each sample adds only its drawn
deviations. On each of the 30 samples its pre-trim offset stays within 0.035 mV of the
transistors' (worst at sample 5), and within 0.041 mV at source common mode 0 and VDDA. Its
largest trim step at tt is 0.244 mV, as the DAC bench's (run C6).

The common-mode rejection is 20 log10(VDDA / |offset at VDDA - offset at 0|), input-referred, from
the trim bench's two rail readings of each sample. The median over the 30 samples is 70.4 dB and
the least 62.7 dB (run C6). The curve of the trimmed offset over source common mode is under Trim.

Curves
------

Each plot is made by doc/plots.py from the output of run C6, with ``make plots RUN=FOLDER``. The
script checks every curve against the figures that the same bench printed in that run (unity-gain
frequency, open-loop gain and phase margin at the plotted step, each settling time, each THD and
each noise density at 100 kHz) and refuses a run that disagrees. The settling, THD and noise
plots show the three source common modes (0, VDDA/2 and VDDA) at tt.

.. figure:: plot_open_loop.png

   Open-loop gain A and differential loop gain T at the middle step of the loop bench's source
   common-mode sweep, at the four corners. Run C6, extracted core.

.. figure:: plot_loop_sweep.png

   Unity-gain frequency of A and phase margins over source common mode at the four corners,
   from the loop bench's step lines. Run C6, extracted core.

.. figure:: plot_settling.png

   Rising steps and the error of both edges against the 0.1 % band at tt. Run C6, extracted
   core.

.. figure:: plot_thd.png

   Harmonics 2 to 9 at 2 Vpp differential output and 100 kHz at tt. Run C6, extracted core.

.. figure:: plot_noise.png

   Input-referred noise density at tt, the output density of a .noise sweep divided by the gain
   at the pins at 100 kHz. Run C6, extracted core.

.. figure:: plot_offset.png

   Offset before trim (signed) and after trim (magnitude) on the 30 mismatch samples at tt, from
   the trim bench's figures of each sample. Run C6, extracted core.

The third harmonic sets the THD at every common mode, which is -116.6 dB at source common mode 0,
-123.2 dB at VDDA/2 and -124.5 dB at VDDA (run C6). The record is a transient with 4 ns steps,
so harmonics far below -120 dBc are near the resolution of the simulation.

The noise density doubles in power over its level at 1 MHz below about 13 to 25 kHz, depending on
the common mode, from the flicker noise of the input pairs and the folded cascode (run C6). Above a
few MHz the closed-loop gain falls, so the output density divided by the 100 kHz gain reads low
there.

Trim
----

The trim code sets a current of up to 31 units into one top folding node. The code and its
effect are:

.. list-table::
   :header-rows: 1

   * - TRIM5
     - TRIM4 to TRIM0
     - Code
     - Effect on OUTP-OUTN
   * - 0
     - 00000
     - 0
     - none
   * - 0
     - 00001 to 11111
     - +1 to +31
     - raised by the code in steps
   * - 1
     - 00001 to 11111
     - -1 to -31
     - lowered by the code's magnitude in steps
   * - 1
     - 00000
     - 0
     - none, as code 0

One step moves the input-referred offset by at most 0.244 mV at tt and 0.308 mV at ss_3v0_105c
(run C6). With 31 steps the range is about 7.6 mV either way at tt, as the offset_untrimmed_range
row states, against a pre-trim spread of -1.68 to 1.86 mV (mean - 3 sigma to mean + 3 sigma, run
C6).

The production trim runs at 27 C with INP and INN shorted at VDDA/2 through the source
impedance, and reads the offset as (OUTP-OUTN) / 2:

1. The offset at code 0 gives the sign of the correction.
2. The magnitude bits are set from 16 down to 1, each kept while the offset stays on its starting
   side.
3. The codes one below and one above the result are read as well. While one of them reads less
   offset, the code moves to it and its own neighbours are read.
4. A fresh reading at that code gives the residual, which is reported. A part whose offset is
   still on its starting side at code 31 is out of range and is listed, not trimmed.

On a tester each code is read until the standard error of the mean is under 30 uV, with 4 to 64
readings. The search refuses a reading that is stale, repeated, taken at another code, taken
with the output common mode more than 25 mV from VDDA/2 or with a current switch in the wrong
state, or saturated.

On the 30 mismatch samples of run C6 the search chose codes from -4 to +4 and left at most
0.114 mV.

The code found at VDDA/2 holds the offset within 0.15 mV rms from about 1.2 to 2.1 V of source
common mode. Toward either rail one input pair carries the whole gm, and the pairs' mismatch, the
tracking outputs that carry current only there and each side's Rf/Rin ratio move the offset by
0.69 mV rms at 0 V and 0.67 mV rms at VDDA. The greatest \|offset\| of the 30 samples at any of
nine source common modes is 1.41 mV, at 0 V. An application that works at one source common mode
can trim there with the command's ``--common-mode`` option, since the code is a pin level that the
microcontroller can rewrite.

.. figure:: plot_offset_common_mode.png

   Trimmed offset of the 30 mismatch samples at nine source common modes from 0 to VDDA, each
   trimmed at VDDA/2, tt and 27 C, from ``make offset-common-mode`` on the trim samples of run C6
   (doc/trim.rst). Extracted core.

The production command runs the same search on a tester's readings or on simulated parts:

.. code-block:: sh

   python3 -m mintrel.trim_command readings lot.csv
   python3 -m mintrel.trim_command simulate --corner tt --seed 1 2 3
   python3 -m mintrel.trim_command readings lot.csv --common-mode 0.4

It reports, for every part, the code, the residual, the untrimmed offset and a verdict, and its
exit status is 0 when every part was trimmed, 3 when a part could not be trimmed, 4 when a
part's readings could not be trusted and 2 for a wrong command line or an unreadable file. doc/trim.rst gives the file format and the checks.

Layout
------

The four blocks that set matching and most of the parasitics are drawn from the kit's PCells by
layout/draw.py (``make layout``) and shown below (``make pictures``). Each passes the kit's DRC
with zero errors and matches its schematic in LVS. The figures are from run C6.

.. list-table::
   :header-rows: 1

   * - Block
     - Matching
     - Area
     - Wiring capacitance
   * - input_pairs
     - common-centroid quads with dummies
     - 11 686 um2
     - 507 fF
   * - current_switch
     - mirror units interdigitated around their diodes
     - 19 394 um2
     - 671 fF
   * - folded_cascode
     - source pairs and their degeneration in common centroid
     - 63 519 um2
     - 3 269 fF
   * - trim_dac
     - unit array in common centroid about the LSB unit, dummy ring
     - 8 213 um2
     - 675 fF

.. figure:: layout_input_pairs.png

   input_pairs

.. figure:: layout_current_switch.png

   current_switch

.. figure:: layout_folded_cascode.png

   folded_cascode

.. figure:: layout_trim_dac.png

   trim_dac

What was not run
----------------

- The macro has no logic. The trim code is a static pin decoded by HV inverters in trim_dac, so
  there is no logic bench, no reset test, no OpenROAD flow and no logic fault. The sign-off reports
  its logic, Liberty and timing-arc checks as not applicable.
- The behavioural model is fitted at tt alone, as its two rows name, and its longer records in
  doc/model.rst cover one mismatch sample.
- bias, output_stage, cmfb and feedback are not drawn and run as schematics with estimated wire
  loads, and the macro has no top-level layout, so no area is given for the whole macro.
- THD and supply current run at tt alone and the mismatch samples at tt alone, as their rows
  state. The post-trim offset at -40 and 105 C uses the code found at 27 C.
- The settling, THD and noise plots show tt. Run C6 holds those curves at every corner of their
  rows, and ``python3 doc/plots.py FOLDER --corner NAME`` draws them there.
- Fourteen range crossings beyond the four sign-off corners run outside CI with ``make -j 8
  crossings``, and doc/crossings.rst keeps their figures. Two of them, fast devices with slow
  passives at 105 C, also run in CI with the function and loop benches (signoff/crossing.toml).
  The saturation margin misses at three crossings with slow passives at 105 C, and at fs_3v0_m40c_rwcs
  the loop, noise and settle benches print no figure. Both are on signoff/pending.
- A second gain setting and a power-down mode are left for a later release.
