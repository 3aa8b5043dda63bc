Behavioural model
=================

The model predicts the macro's pre-trim input offset at source common mode VDDA/2, 0 and VDDA, its
trim transfer, the closed-loop gain, the input noise and the distortion. It is fitted once per
corner from nominal operating points of the macro as the sign-off simulates it (the four drawn
blocks as extracted netlists, bias, output_stage, cmfb and feedback as schematics) and from single
kit devices. A mismatch sample then contributes only its drawn deviations, which the model turns
into an offset through the nominal sensitivities. The sample's transistor offset is read apart and
is never an input of the model.

mintrel/model.py holds the equations, mintrel/model_netlist.py reads the netlists,
mintrel/model_bench.py fits the model and runs it against the transistors, mintrel/model_command.py
is the command bench ``model``, and mintrel/model_records.py runs the longer records below.

"Input-referred" means (OUTP-OUTN)/2, as in the trim bench. Every figure on this page comes from
the extracted core at tt unless a row says otherwise.

Offset
------

Every transistor and every rppd chain of the eight blocks is an element of the model. A deviation
changes the current that an element passes at its nominal terminal voltages, and we write that
change as a current ε that the element withholds from its higher terminal and hands to its lower
one, a Norton source across the element. The input-referred offset is then

.. math::

   V_{os} = V_{os,0} + \sum_e \varepsilon_e \, \big(T(\mathrm{high}_e) - T(\mathrm{low}_e)\big)

where V_os,0 is the nominal macro's own offset and T(n) the change of (OUTP-OUTN)/2 per ampere
injected into net n, with the whole nominal macro in its closed loop and the inputs shorted at the
source common mode through 50 Ohm. T is zero on the supplies. For the two kinds of element

.. math::

   \varepsilon_{MOS} = g_m \Delta V_{th} - |I_D| \left(\frac{\Delta\beta}{\beta}
   + k_W \frac{\Delta W}{W} + k_L \frac{\Delta L}{L}\right), \qquad
   \varepsilon_{rppd} = |I| \, \frac{\sum_k R_k \delta_k}{\sum_k R_k}

with the sum over the segments k of a chain (extraction cuts a long resistor into segments in
series) and δ_k the relative deviation of each segment.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source
   * - ΔVth, Δβ/β, W and L of each MOS instance
     - the kit's mismatch library of sg13_hv_nmos and sg13_hv_pmos, which draws delvto, factuo, w
       and l for each instance; read back from the sample's netlist in an ngspice session that runs
       no analysis
   * - δ of an rppd segment
     - the statistical variation section of the kit's R3_CMC model code with the kit's rppd card
       (smm_rsh = 1.5 % um, smm_w = smm_l = 0.01 um^1.5): the sheet resistance scales by
       exp(0.01 nsmm_rsh smm_rsh / sqrt(W L)), the width grows by nsmm_w smm_w / sqrt(L) and the
       length by nsmm_l smm_l / sqrt(W), with W = w + 6 nm as the kit's rppd subcircuit hands it on;
       nsmm_rsh, nsmm_w, nsmm_l and sw_mman read back like the MOS deviations
   * - gm, I_D, R_k, I, the effective rppd sizes and the node voltages
     - the nominal operating point at the same corner and source common mode
   * - k_W and k_L
     - single devices of the kit at each MOS's nominal terminal voltages (below)
   * - T(n) and V_os,0
     - one DC sweep of small injections into the nominal macro, one net at a time (below)

The kit draws each rppd's nsmm numbers as gauss(1, 1) and switches them on with sw_mman = 1 in its
mismatch sections. Its nominal rppd keeps nsmm at 1 with sw_mman = 0, so the model multiplies every
drawn number by sw_mman. Every resistor of a sample therefore carries a common shift of one sigma
on top of its own draw, which cancels between matched halves.

Transresistances
~~~~~~~~~~~~~~~~

The deck adds one behavioural current source a net (binject_N), each active only while the
selector source vmodel_select sits on its index. One DC sweep of the selector then injects into
each net in turn, and every point starts from the one before. We perturb every net through which
the elements carry more than 10 nA in all, with 10 % of that current and at most 1 uA. A net below
that carries deviations of a few percent of 10 nA, under 1 uV at the output's largest
transresistance. The sweep's first point must repeat the operating point's offset within 1 uV, or
the fit fails.

At tt the fit perturbs 65 nets at VDDA/2 and 64 at each rail. At VDDA/2 the first-stage outputs and
folding nodes give 2.11 to 2.12 mV per uA, with opposite signs on the P and N sides, the summing
nodes 2.03 mV per uA, the sources of the degenerated top sources and loop 1 sinks 1.87 to 1.88 mV
per uA, and the sources of the top and bottom tracking outputs 0.41 and 0.48 mV per uA. Every
common net of the nominal macro gives zero, TRACKTOP and TRACKBOT included. In M1, which took
them from each sample's own operating point, these reached -0.66 to +0.63 mV per uA, because each
feeds a P and an N output whose mismatch turns a common current into a differential one. That is a product of two deviations, which a model linear
in the deviations leaves out.

Size coefficients
~~~~~~~~~~~~~~~~~

k_W and k_L are the relative change of a device's current per relative change of its W and of its
L at fixed terminal voltages. A long channel gives 1 and -1, and a short one does not: at
L = 0.5 um the current falls about twice as fast as 1/L. The fit therefore runs every distinct
size and bias once as a single kit device between ideal sources, with W and L each moved by
+-0.5 %, and takes central differences. The unmoved copy must repeat the macro's current within
0.1 %, or the fit fails. At tt the devices above 1 uA give k_W from +0.69 to +1.05 and k_L from
-5.72 to -0.78. The top tracking outputs (L = 0.5 um) give -2.02 to -2.15 at VDDA, the cascodes
-2.6 to -4.4 and the DAC switches, output stage and cmfb down to -5.7. The n pair and the loop 1
sinks stay within 3.5 % of -1 and the p pair gives -1.07 to -1.09.

The coefficients were added after the first 30-sample run of the nominal fit (M2 below), whose
worst sample at VDDA missed the transistors by 0.25 mV. On that sample, sample 16, setting the L of
the 42 top tracking fingers back to drawn moved the transistors' offset by -0.577 mV, where the
model with k_L = -1 gave -0.281 mV. The other parameters of that group agreed within 0.012 mV.

Trim
----

The DAC sinks the sum of its selected groups from FOLDTOPP for codes from 0 to +31 and from
FOLDTOPN for negative codes, so

.. math::

   V_{os}(c) = V_{os}(0) - T(\mathrm{FOLDTOP}_{\pm}) \sum_{g \in |c|} I_g

where I_g is the sum of the unit currents of group g (1, 2, 4, 8, 16) at code 0, where every group
runs into VDDA through its dump switch. The trim step is the difference between adjacent codes. The
nominal run's trim_step_mv takes the nominal unit currents, and a sample takes each unit's nominal
current less the current that the unit withholds.

Gain, noise and distortion
--------------------------

The closed-loop gain follows from the open-loop gain A = (OUTP-OUTN) / (SUMP-SUMN) and the
feedback factor, the summing-node admittance Y_sum included:

.. math::

   G = \frac{Z_f / R_{in}}{1 + 1/(\beta A)}, \qquad
   \beta = \frac{Y_f}{Y_{in} + Y_f + Y_{sum}}

The bench takes Rin and Rf from the nominal operating point's resistances of the feedback chains
and A from an AC analysis at 10 Hz.

The input noise density at 100 kHz is the feedback network's own output density and the
amplifier's summing-node density times the noise gain 1/β, referred to INP-INN through G. The two
parts are the feedback group and the rest of the macro in one .noise analysis, grouped by block
instance as in the noise bench; the bench's 50 Ohm sources are left out.

The output stage sits inside the Miller loop. At 100 kHz the first-stage current sets the output
through Cc, so the output stage's static nonlinearity shows as the nonlinear part d(vout) of the
voltage that FIRSTP-FIRSTN must carry, and the loop divides it by 1 + T at each harmonic, T = βA.
The feedback network's own nonlinearity n(vout), the nonlinear part of INP-INN, is outside the
loop's reach and reaches the output times G. For OUTP-OUTN = a cos(2π f t)

.. math::

   \mathrm{THD} = \frac{1}{a} \sqrt{\sum_{k=2}^{9} \left| \frac{d_k}{1 + T(k f)} - G\, n_k \right|^2}

with d_k and n_k the cosine coefficients of d(a cos θ) and n(a cos θ). d and n are polynomials of
order 7 fitted to a closed-loop DC sweep of the input pins on each side of zero, and T(kf) comes
from an AC analysis at the nine harmonics. The input pairs see a few mV at most and add nothing
that the model keeps.

The bench
---------

``model`` is a command bench in signoff/mintrel.toml (``python3 -m mintrel.model_command``, the same
eight cells as ``trim``). It builds the trim bench's deck with mintrel.trim.write_deck, with the
shorted-input source vmid set to a share of VDDA and following the supply ramp of the levels
transient.

The fit
~~~~~~~

The sign-off runs the bench once without mismatch (folder spec/model/CORNER, for model_thd) and once
for each sample (spec/model/CORNER_sample_N), side by side and in no fixed order. A sample may also
run without the nominal run, as under a planted fault aimed at model_offset. So whichever run of a
corner comes first makes the fit, under a lock file in the nominal run's folder, and every other run
waits for it and reads it (model_fit.json, with model_fit.txt beside it). A sample derives the
nominal header from its own by taking the kit's sections without _mismatch, and the fit refuses any
operating point in which an instance reads a deviation. A fit that fails leaves model_fit.failed,
which fails every later run of the corner, so no run ever fits on its own seed.

The fit is one ngspice session at 27 C:

1. the levels transient and the operating point at code 0 and source common mode VDDA/2, as the
   trim bench reads its untrimmed offset;
2. every gm, current, resistance, effective rppd size and node voltage there, and the perturbation
   sweep;
3. for each rail, a DC sweep of vmid from VDDA/2 to the rail in 15 steps, whose last point gives the
   nodesets of an operating point at the rail, which must repeat the sweep's last offset within
   1 uV; then the values and the perturbation sweep there;
4. the single-device runs for k_W and k_L at all three points, in a batch of their own.

The nominal run then takes the fit's levels as nodesets and runs the static sweeps, the AC analyses
and the .noise analysis for gain, noise and THD, and prints them with the trim step.

A sample
~~~~~~~~

A sample reads its drawn deviations from its own deck in a session that runs no analysis. Its
transistors' offset comes from a second session, as the trim bench reads it: code 0, 27 C, source
common mode VDDA/2, from the nominal operating point's voltages as nodesets. Should that operating
point fall back or land in a wrong state, the session runs the sample's own levels transient and
reads again (no sample of M3 needed it). The readings at the rails follow from DC sweeps of vmid from
that operating point to 0 and to VDDA, each point from the one before. The sweep's first point must
repeat the middle reading within 1 uV, and at its end the output common mode must lie within 25 mV
of VDDA/2, the current switch at that rail must carry at least half its tail and the other at most
5 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - offset_error_mv
     - \|model - transistors\| of the input-referred pre-trim offset at VDDA/2
     - model_offset, at most 0.3 mV on every sample
   * - model_offset_rails_mv
     - \|model - transistors\| at source common mode 0 and VDDA, the worse of the two
     - model_offset_rails (stretch), at most 0.3 mV on every sample
   * - offset_model_mv, offset_transistor_mv, offset_low_model_mv, offset_low_transistor_mv,
       offset_high_model_mv, offset_high_transistor_mv
     - the offsets at VDDA/2, 0 and VDDA
     -
   * - thd_db
     - the model's THD at 2 Vpp differential and 100 kHz, nominal run
     - model_thd (stretch), at most -80 dB
   * - gain, dc_gain_db, noise_nv, trim_step_mv
     - the model's closed-loop gain, the open-loop gain at 10 Hz, the input noise density at
       100 kHz and the greatest trim step, nominal run
     -

The bench exits with 1 and prints no figure when ngspice reports an error, an operating point
falls back to the transient method, a value or a sweep point is missing or is not a number, a sweep
does not start from the reading it must repeat, a rail ends in a wrong state, the fit is garbled or
failed or was made from another header, an operating point of the fit reads a deviation, a single
device does not repeat the macro's current, the fit and the netlist hold different devices, or a
drawn device matches no schematic device. Each sample leaves model_offset.txt with its offsets, its times and
every group's contribution at each source common mode.

A drawn finger takes the group of the schematic device that it matches by type, gate net, channel
nets, bulk, length and finger width, and the fingers of each schematic device must add up to its
width. The model therefore never depends on the extractor's device numbers, nor on the sizes of
any device, which it reads from the netlist.

tests/test_model.py runs samples on a fake ngspice whose transistor readings follow the whole
netlist and whose drawn deviations follow the instance names alone. A netlist with the drain and
source of XMNP swapped moves the transistors' offset and leaves the model's three offsets exactly
where they were, with the same recorded fit.

Time
~~~~

At tt the fit took 42 to 46 s: 21 to 25 s at VDDA/2 (about 17 s of it the levels transient), 7 to
8.5 s at each rail and 3.5 to 4.8 s for the single devices. Runs that start while the fit is made
wait for it, for 45 s at most. A sample then took 1.4 to 2.4 s for its deviations and 5.2 to
7.8 s for its three readings, about 9 s of wall time with the netlist reading, against about 22 s
before, when each sample ran its own levels transient and perturbation sweep. The nominal run adds
about 15 s for distortion and noise.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - View
   * - M1
     - ``signoff sim signoff/mintrel.toml model --corner tt -j 1 --out build/model_tt`` on the bench
       before the nominal fit, which fitted each sample on its own operating point; run again with
       ``--out build/old30`` on an export of commit e9491a4, with the same figures
     - extracted
   * - M2
     - ``signoff sim signoff/mintrel.toml model --corner tt -j 2 --out build/try/m30`` on a version of
       the nominal fit with k_W = 1 and k_L = -1 for every device, never committed
     - extracted
   * - M3
     - ``signoff sim signoff/mintrel.toml model --corner tt -j 2 --out build/try/m30b`` on commit
       94aea64, with the first feedback network and VCN line
     - extracted
   * - M4
     - ``/usr/bin/time -v signoff sim signoff/mintrel.toml model --corner tt --samples 3 -j 2 --out
       build/try/m`` on commit 94aea64
     - extracted
   * - R0
     - ``make model-run``
     - extracted
   * - R1
     - ``python3 -m mintrel.model_records trim --run build/model_records/run --sample 1 --out
       build/model_records/trim.txt``
     - extracted, sample 1
   * - R2
     - ``python3 -m mintrel.model_records temperature --run build/model_records/run --sample 1
       --out build/model_records/temperature.txt``
     - extracted, sample 1
   * - R3
     - ``python3 -m mintrel.model_records thd --run build/model_records/run --out
       build/model_records/thd.txt``
     - extracted, nominal
   * - R4
     - ``python3 -m mintrel.model_records devices --run build/model_records/run --sample 1 --out
       build/model_records/devices.txt``
     - single kit devices, sample 1 header

R1 to R4 are the commands that the make targets model-trim, model-temperature, model-thd and
model-devices run after R0, with their output in build/model_records/NAME.txt. They run on the
netlists and headers that R0 leaves: the nominal tt run for the THD record and for the fits of the
trim and temperature records, and mismatch sample 1 for the others. ``make model-records`` runs R0
and then R3, R1, R2 and R4, each even when another fails.

Pre-trim offset
~~~~~~~~~~~~~~~

model_offset, the specification's 0.3 mV, holds on every sample of M3 with the fit made from the
nominal runs. M1, like the sign-off runs on commit acc7791, fitted each sample on the very
operating point it was compared with, so its agreement could not fail. The rerun of M1 and M3 read the same transistor
offsets on the same 30 seeds within 35 nV, although M3 reaches them from the nominal nodesets and
M1 from a levels transient of each sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - M1 (before)
     - M3 (after)
   * - transistors' pre-trim offset
     - -1.858 to +1.118 mV, sigma 0.744 mV
     - -1.858 to +1.118 mV, sigma 0.744 mV
   * - model's pre-trim offset
     - -1.842 to +1.114 mV, sigma 0.735 mV
     - -1.876 to +1.117 mV, sigma 0.743 mV
   * - \|model - transistors\| (offset_error_mv)
     - 0.0036 to 0.0592 mV (sample 11), mean 0.0216 mV
     - 0.0010 to 0.0223 mV (sample 12), mean 0.0093 mV
   * - model - transistors
     - mean +0.0004 mV, sigma 0.0255 mV
     - mean -0.0019 mV, sigma 0.0111 mV
   * - time of the 30 samples and the nominal run
     - 13 min 56 s of CPU (the run on commit e9491a4)
     - 4 min 54 s of CPU, 3 min 2 s of wall time at -j 2

M2 gave 0.0033 to 0.0555 mV at VDDA/2, so the size coefficients more than halve the error there
as well.

On the present design, with the feedback network's units at 16 times their first area and the new
VCN line, run C6 of the README reads model_offset 0.0005 to 0.035 mV (sample 5) and
model_offset_rails 0.006 to 0.041 mV on the same 30 samples.
M4 (the fit, three samples and the nominal run) took 71 s of wall time and peaked at 329 MB.

The groups' contributions at VDDA/2, as rms over the 30 samples of M3:

.. list-table::
   :header-rows: 1

   * - Group
     - rms over M3
   * - top degeneration (XRTP, XRTN)
     - 0.372 mV
   * - loop 1 sinks (XMCMP/N, XMCSP/N)
     - 0.346 mV
   * - n pair
     - 0.312 mV
   * - p pair
     - 0.218 mV
   * - loop 1 sink degeneration
     - 0.114 mV
   * - bottom tracking
     - 0.109 mV
   * - top sources
     - 0.108 mV
   * - top tracking
     - 0.071 mV
   * - every other group
     - under 0.01 mV each

The degeneration resistors of the top sources are the largest single group, as the design review
expected when it asked the model to carry every rppd's deviation. The loop 1 sinks come close to
the n pair, because they carry the whole 128 uA of each bottom sink on fingers of 6 um by 1 um.

Offset at the rails
~~~~~~~~~~~~~~~~~~~

At source common mode 0 and VDDA the offsets are two to three times wider than at VDDA/2, and the
feedback network sets most of it: each side's Rf/Rin ratio turns the 1.65 V between the source and
the outputs' common mode into an output offset.

.. list-table::
   :header-rows: 1

   * - Figure (M3)
     - Source common mode 0
     - Source common mode VDDA
   * - transistors' offset
     - -3.082 to +3.245 mV, sigma 1.505 mV
     - -5.175 to +3.198 mV, sigma 1.976 mV
   * - model - transistors
     - mean -0.0053 mV, sigma 0.0291 mV, worst -0.0623 mV
     - mean +0.0032 mV, sigma 0.0314 mV, worst +0.0697 mV
   * - largest groups, rms
     - feedback 1.438 mV, p pair 0.536 mV, bottom tracking 0.410 mV
     - feedback 1.445 mV, n pair 0.679 mV, top tracking 0.403 mV

model_offset_rails_mv, the worse of the two rails, runs from 0.0085 to 0.0697 mV (sample 12), so
the stretch row model_offset_rails (0.3 mV) holds. M2, with k_L = -1, reached 0.250 mV on sample 16
at VDDA, the top tracking outputs' L being the cause (above).

The rail readings come from the DC sweeps of the source. On samples 1 and 2 we also ran, by hand, a
levels transient at each rail and an operating point there, which gave the same offsets within
0.2 uV, so the sweep reaches the state that a power-up at the rail reaches.

Trim transfer (R1)
~~~~~~~~~~~~~~~~~~

The model's transfer against the transistors' at every code from -31 to +31, sample 1, 27 C, each
source common mode with its own nominal fit from a levels transient there:

.. list-table::
   :header-rows: 1

   * - Source common mode
     - Untrimmed, model
     - Untrimmed, transistors
     - Worst difference over the 63 codes
     - Greatest step, model
     - Greatest step, transistors
   * - 0 V
     - -1.2450 mV
     - -1.2210 mV
     - 0.0771 mV
     - 0.2585 mV
     - 0.2609 mV
   * - 1.65 V
     - -0.0427 mV
     - -0.0242 mV
     - 0.1020 mV
     - 0.2764 mV
     - 0.2799 mV
   * - 3.3 V
     - +0.4612 mV
     - +0.4625 mV
     - 0.0953 mV
     - 0.2606 mV
     - 0.2645 mV

The untrimmed offsets agree within 0.024 mV, and the difference then grows steadily with the code,
so the model's steps are 0.9 to 1.5 % short. The worst difference sits at code +31, where it is
1.2 to 1.3 % of the trimmed offset. When the model took the transresistances and the DAC
currents from each sample's own operating point, before the nominal fit, the worst differences were
0.0071, 0.0226 and 0.0364 mV. The fit's transresistance of the folding nodes is the nominal one,
and a sample's differs from it by about 1 % (on sample 16 at VDDA, 2.024 against 1.994 mV per uA
at FOLDTOPN, from an operating point of the sample itself). A second product is likely in the
DAC's common current, which follows the deviations of the bias chain that feeds the units' gates
and which no unit's own deviation holds. Both are products of deviations with the trim current,
which a model linear in the deviations leaves out. The model's LSB step (the group-1 unit current times the FOLDTOPP transresistance) is
0.230 mV at 0 V, 0.245 mV at VDDA/2 and 0.231 mV at VDDA. R1 took 431 s.

Offset over temperature (R2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each temperature has its own nominal fit and transistor session, each with its own levels
transient.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Untrimmed, model
     - Untrimmed, transistors
     - Worst difference over the 63 codes
     - Greatest step, model
     - Greatest step, transistors
   * - -40 C
     - -0.0413 mV
     - -0.0200 mV
     - 0.1028 mV
     - 0.2282 mV
     - 0.2315 mV
   * - 27 C
     - -0.0427 mV
     - -0.0242 mV
     - 0.1020 mV
     - 0.2764 mV
     - 0.2799 mV
   * - 105 C
     - -0.0485 mV
     - -0.0327 mV
     - 0.0989 mV
     - 0.3372 mV
     - 0.3409 mV

The drift per code (the worse of 27 to -40 C and 27 to 105 C) grows with the trim, as the trim
current's effect follows 1/gm over temperature. It is largest at code -31, -23.29 uV/C from the
model and -23.32 uV/C from the transistors, and the two never differ by more than 0.04 uV/C at any
code (0.13 uV/C before the nominal fit). At the code that sample 1 trims to (0) they give -0.07
and -0.11 uV/C. The step error of R1 is common to the three temperatures, so it cancels in the
drift. R2 took 426 s.

Distortion (R3)
~~~~~~~~~~~~~~~

The model's THD in dB at source common mode VDDA/2, with d and n fitted over +-1.85 V of
OUTP-OUTN, on the nominal operating point (R3 was last run before the nominal fit, and the THD
record's code did not change with it):

.. list-table::
   :header-rows: 1

   * - Frequency
     - 0.25 V peak
     - 0.5 V
     - 1.0 V
     - 1.25 V
     - 1.5 V
   * - 10 kHz
     - -165.7
     - -153.9
     - -141.8
     - -137.2
     - -132.5
   * - 30 kHz
     - -156.6
     - -144.7
     - -132.7
     - -128.0
     - -123.3
   * - 100 kHz
     - -146.2
     - -134.3
     - -122.2
     - -117.6
     - -112.9
   * - 300 kHz
     - -136.6
     - -124.8
     - -112.7
     - -108.1
     - -103.3
   * - 1 MHz
     - -126.2
     - -114.3
     - -102.3
     - -97.7
     - -92.9

The loop gain \|T\| at the fundamental is 1652 at 10 kHz, 165 at 100 kHz and 16.5 at 1 MHz, and
HD3 of the output stage sets every figure. The fit of FIRSTP-FIRSTN leaves 6.6 uV of misfit over
the wide span (0.12 uV over the +-1.35 V of the bench), so figures below about -130 dB show the
shape of the model rather than a resolved number.

R3 also checks the transistors at 1 MHz, where the model expects the most distortion, by a
transient with a fixed step of 0.25 ns and reltol 1e-5, analysed over two periods after 3 us:

.. list-table::
   :header-rows: 1

   * - Amplitude
     - Transistors
     - Model
   * - 0.5 V peak
     - -109.7 dB
     - -114.4 dB
   * - 1.0 V peak
     - -102.7 dB
     - -102.3 dB
   * - 1.5 V peak
     - -99.4 dB
     - -93.0 dB

At 1 V the two agree within 0.4 dB. The transistors' THD grows by 3 dB from 1.0 to 1.5 V where
a third harmonic grows by 7 dB, so their figure likely holds a floor of the transient near
-105 dB, and the model is 6 dB pessimistic at 1.5 V. R3 took 404 s and peaked at 506 MB.

The first version of this check kept both ends of the two periods, as linearize gives them, and
read -83 dB at every amplitude and window. A pure sine through the same arithmetic in ngspice
reads -88.6 dB when it lags the window by 3 degrees and -108.6 dB at 0.3 degrees, because the
repeated end point leaks the fundamental into the harmonic bins. The check now leaves the last
point out, and the same sine then reads below -200 dB.

Deviation coefficients (R4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Single sg13_hv devices at the pair's and degeneration's sizes (nmos w=17u l=6u at 0.85 V, pmos
w=35u l=2.85u at 2.45 V, rppd w=4u l=36.5u at 1 V), each parameter moved from its own sample-1
draw (R4 was last run before the nominal fit):

.. list-table::
   :header-rows: 1

   * - Relative change of \|I_D\| per
     - nmos
     - pmos
     - Long-channel model
   * - delvto, over gm (per V)
     - -1.0049
     - -1.0122
     - -1
   * - factuo
     - 0.9983
     - 0.9943
     - 1
   * - w
     - 1.0160
     - 0.9990
     - 1
   * - l
     - -0.9567
     - -1.0883
     - -1

The rppd's draw (nsmm_rsh -0.0116, nsmm_w +1.8878, nsmm_l +1.2590) moved its resistance by
-6.159e-4 in the operating points against -6.205e-4 from the model. The 0.7 % that the model
gives too much is the contact resistance, which does not vary with the draw. At these long
channels k_W and k_L stay near 1 and -1; the fit's single-device runs take the short ones as they
are.

Planted fault
-------------

tests/faults/dac_lsb_in_group2.patch ties the DAC's LSB unit to GROUP2 in both schematic and
layout, which LVS cannot see. On a copy with the patch applied, the model bench at tt without
mismatch (``signoff sim signoff/mintrel.toml model --corner tt --samples 0``) gave a trim step of
0.733 mV against 0.244 mV on the project, and the DAC bench on the transistors gave 0.733 mV, so
the sign-off's trim_step row catches the fault and the model follows it. That run predates the
nominal fit; the nominal trim step of M3 is again 0.244 mV.

Open points
-----------

- The model is fitted and compared at tt only, where its rows are. The records cover mismatch
  sample 1 alone.
- Products of two deviations are left out: the transresistance that mismatch gives the common nets,
  the folding nodes' transresistance of each sample and the DAC's common current. They set most of
  the remaining error, and in the trim transfer they leave the model's steps about 1 % short.
- The model's THD at 2 Vpp and 100 kHz is fitted at source common mode VDDA/2 alone. There it
  reads -122.7 dB against -123.2 dB from the thd bench on the transistors (run C6 of the README),
  while the thd bench's worst common mode, source common mode 0, reads -116.6 dB.
