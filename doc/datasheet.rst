Mintrel datasheet
=================

Mintrel is a fully differential ADC driver for the analog domain of a microcontroller on IHP
SG13G2. It is a hard macro on the 3.3 V sg13_hv devices and runs from VDDA = 3.0 to 3.6 V over
-40 to 105 C. It amplifies a differential source by 2, set by rppd input and feedback resistors
inside the macro, and drives a 2 pF cap_cmim sampling capacitor on each output with the outputs
at VDDA/2. The source common mode may sit anywhere from VSSA to VDDA. The input offset is trimmed
in production by a 6-bit sign-magnitude current DAC whose code is a static pin.

- Closed-loop gain 2 at the pins, 1.9995 to 1.9999 over the four sign-off corners.
- Rail-to-rail source common mode from complementary input pairs with a current switch and 1:3
  mirrors, which hold the unity-gain frequency within 25 % over the whole range.
- Input offset within 0.115 mV after trim on every one of 30 mismatch samples at tt.
- 1 V differential output step settled to 0.1 % within 83.2 ns at the slowest corner.
- Input-referred noise at most 23.7 nV/rtHz at 100 kHz, supply current 1.963 mA at tt.
- No logic, no clock and no power-down. The trim pins are static levels.

The figures in this list come from run C4 on the extracted core (see Electrical characteristics).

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
   * - C4
     - ``.ci/run`` on a clean clone of commit acc7791 with an empty HOME, which runs
       ``signoff run`` on every configuration in signoff/ (the README's run C4)
     - extracted core, and the model in its rows

The table gives the figures of run C4 at the four sign-off corners (tt at 3.3 V and 27 C,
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
     - 1.9995
     - 1.9998
     - 1.9999
     - 1.99 to 2.01
     - C4, extracted
   * - Output common-mode error (mV)
     - greatest over those three common modes
     - 7.1
     - 7.2
     - 7.4
     - at most 25
     - C4, extracted
   * - Start-up time (us)
     - 10 us VDDA ramp, IREF before and after VDDA
     - 13.8
     - 14.0
     - 14.1
     - at most 20
     - C4, extracted
   * - Open-loop gain (dB)
     - least over source common mode, network and loads attached
     - 81.6
     - 89.1
     - 92.1
     - at least 70
     - C4, extracted
   * - Unity-gain frequency of A (MHz)
     - least over source common mode in 0.1 V steps
     - 41.5
     - 58.3
     - 79.6
     - at least 30
     - C4, extracted
   * - Unity-gain spread (%)
     - over the same sweep
     - 17.7
     - 17.9
     - 23.1
     - at most 25
     - C4, extracted
   * - Differential phase margin (deg)
     - gain 2, least over the sweep
     - 67.3
     - 70.4
     - 73.5
     - at least 55
     - C4, extracted
   * - Common-mode phase margin (deg)
     - lower of the two loops, least over the sweep
     - 46.7
     - 51.5
     - 55.5
     - at least 45
     - C4, extracted
   * - Settling time (ns)
     - 1 V differential output step to 0.1 %, rising and falling, greatest over three common modes
     - 46.3
     - 61.2
     - 83.2
     - at most 200
     - C4, extracted
   * - THD (dB)
     - 2 Vpp differential output, 100 kHz, worst of three common modes, tt only
     -
     - -116.9
     -
     - at most -66
     - C4, extracted
   * - Input-referred noise (nV/rtHz)
     - 100 kHz, from .noise, greatest over three common modes
     - 15.4
     - 19.0
     - 23.7
     - at most 25
     - C4, extracted
   * - Supply current (mA)
     - idle, less the network current, greatest over three common modes, tt only
     -
     - 1.963
     -
     - at most 2
     - C4, extracted
   * - Trim step (mV)
     - greatest change between adjacent codes, input-referred
     - 0.194
     - 0.244
     - 0.309
     - at most 0.4
     - C4, extracted
   * - Offset before trim (mV)
     - mean - 3 sigma and mean + 3 sigma of 30 samples (the project's own row)
     -
     - -2.26 to 2.21
     -
     - within 5.8
     - C4, extracted
   * - Offset after trim (mV)
     - 27 C, inputs shorted at VDDA/2, greatest of 30 samples
     -
     - 0.115
     -
     - at most 0.6
     - C4, extracted
   * - Offset after trim at -40 and 105 C (mV)
     - code found at 27 C, greatest of 30 samples
     -
     - 0.378
     -
     - at most 2
     - C4, extracted
   * - Offset drift after trim (uV/C)
     - stretch row, greatest of 30 samples
     -
     - 4.47
     -
     - at most 5
     - C4, extracted
   * - Model pre-trim offset against transistors (mV)
     - each of 30 seeds at tt
     - 0.004
     -
     - 0.059
     - at most 0.3
     - C4, model against extracted
   * - Model THD (dB)
     - stretch row, 2 Vpp, 100 kHz, tt
     -
     - -122.7
     -
     - at most -80
     - C4, model
   * - Saturation margin (mV)
     - least VDS - VDSAT over the folded-cascode stack and drivers (the project's own row)
     - 120.0
     - 156.6
     - 156.6
     - at least 100
     - C4, extracted
   * - Switch loop gain 9 x y
     - greatest over 20 mV sweeps both ways (the project's own row)
     - 4.1e-18
     - 2.3e-8
     - 0.0027
     - at most 0.5
     - C4, extracted
   * - Common-mode pulse residual (mV)
     - 100 mV pulse at each switch transition (the project's own row)
     - 0
     - 0
     - 0
     - at most 1
     - C4, extracted
   * - Output common-mode error at the rails (mV)
     - trim code 0, greatest of 30 samples (the project's own row)
     -
     - 11.3
     -
     - at most 25
     - C4, extracted
   * - Driver standing current (uA)
     - source common mode 0 and VDDA, 30 samples (the project's own rows)
     -
     - 330 to 464
     -
     - 300 to 500
     - C4, extracted

The model rows compare the behavioural model (doc/model.rst) with the transistors. On each of
the 30 samples the model's pre-trim offset, from each matched group's drawn deviations and the
operating point, stays within 0.059 mV of the transistors' (worst at sample 11). In a single run
at tt without mismatch (``signoff sim signoff/mintrel.toml model --corner tt --samples 0``) the
model's largest trim step is 0.244 mV, as the DAC bench's.

Curves
------

Each plot is made by doc/plots.py from the output of run C4, with ``make plots RUN=FOLDER``. The
script checks every curve against the figures that the same bench printed in that run (unity-gain
frequency, open-loop gain and phase margin at the plotted step, each settling time, each THD and
each noise density at 100 kHz) and refuses a run that disagrees. The settling, THD and noise
plots show the three source common modes (0, VDDA/2 and VDDA) at tt.

.. figure:: plot_open_loop.png

   Open-loop gain A and differential loop gain T at the middle step of the loop bench's source
   common-mode sweep, at the four corners. Run C4, extracted core.

.. figure:: plot_loop_sweep.png

   Unity-gain frequency of A and phase margins over source common mode at the four corners,
   from the loop bench's step lines. Run C4, extracted core.

.. figure:: plot_settling.png

   Rising steps and the error of both edges against the 0.1 % band at tt. Run C4, extracted
   core.

.. figure:: plot_thd.png

   Harmonics 2 to 9 at 2 Vpp differential output and 100 kHz at tt. Run C4, extracted core.

.. figure:: plot_noise.png

   Input-referred noise density at tt, the output density of a .noise sweep divided by the gain
   at the pins at 100 kHz. Run C4, extracted core.

.. figure:: plot_offset.png

   Offset before trim (signed) and after trim (magnitude) on the 30 mismatch samples at tt, from
   the trim bench's figures of each sample. Run C4, extracted core.

The third harmonic sets the THD at every common mode, which is -116.9 dB at source common mode 0,
-123.2 dB at VDDA/2 and -124.6 dB at VDDA (run C4). The record is a transient with 4 ns steps,
so harmonics far below -120 dBc are near the resolution of the simulation.

The noise density doubles in power over its level at 1 MHz below 13 to 32 kHz, depending on the
common mode, from the flicker noise of the input pairs and the folded cascode (run C4). Above a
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

One step moves the input-referred offset by at most 0.244 mV at tt and 0.309 mV at ss_3v0_105c
(run C4). With 31 steps the range is about 7.6 mV either way at tt, as the offset_untrimmed_range
row states, against a pre-trim spread of -2.26 to 2.21 mV (mean - 3 sigma to mean + 3 sigma, run
C4).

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

On the 30 mismatch samples of run C4 the search chose codes from -5 to +8 and left at most
0.115 mV.

The production command runs the same search on a tester's readings or on simulated parts:

.. code-block:: sh

   python3 -m mintrel.trim readings lot.csv
   python3 -m mintrel.trim simulate --corner tt --seed 1 2 3

It reports, for every part, the code, the residual, the untrimmed offset and a verdict, and its
exit status is 0 when every part was trimmed, 3 when a part could not be trimmed, 4 when a
part's readings could not be trusted and 2 for a wrong command line or an unreadable file. doc/trim.rst gives the file format and the checks.

Layout
------

The four blocks that set matching and most of the parasitics are drawn from the kit's PCells by
layout/draw.py (``make layout``) and shown below (``make pictures``). Each passes the kit's DRC
with zero errors and matches its schematic in LVS. The figures are from run C4.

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
- The settling, THD and noise plots show tt. Run C4 holds those curves at every corner of their
  rows, and ``python3 doc/plots.py FOLDER --corner NAME`` draws them there.
- The range crossings (slow and cold at 3.6 V, fast and hot at 3.0 V, passives against the
  transistors) run outside CI with ``make crossings``, and doc/crossings.rst keeps their figures.
- A second gain setting and a power-down mode are left for a later release.
