Behavioural model
=================

The model predicts the macro's pre-trim input offset, its trim transfer, the closed-loop gain, the
input noise and the distortion from one operating point of the macro as the sign-off simulates it:
the four drawn blocks as extracted netlists, bias, output_stage, cmfb and feedback as schematics,
at the corner and mismatch sample under test. mintrel/model.py holds the equations,
mintrel/model_netlist.py reads the netlists, mintrel/model_bench.py fits the equations in the
command bench ``model``, and mintrel/model_records.py runs the longer records below.

"Input-referred" means (OUTP-OUTN)/2, as in the trim bench. Every figure on this page comes from
the extracted core at tt unless a row says otherwise.

Offset
------

Every transistor and every rppd chain of the eight blocks is an element of the model. A deviation
changes the current that an element passes at its operating-point terminal voltages, and we write
that change as a current ε that the element withholds from its higher terminal and hands to its
lower one, a Norton source across the element. The input-referred offset is then

.. math::

   V_{os} = \sum_e \varepsilon_e \, \big(T(\mathrm{high}_e) - T(\mathrm{low}_e)\big)

where T(n) is the change of (OUTP-OUTN)/2 per ampere injected into net n, with the whole macro
in its closed loop and the inputs shorted at VDDA/2 through 50 Ohm. T is zero on the supplies.
For the two kinds of element

.. math::

   \varepsilon_{MOS} = g_m \Delta V_{th} - |I_D| \left(\frac{\Delta\beta}{\beta}
   + \frac{\Delta W}{W} - \frac{\Delta L}{L}\right), \qquad
   \varepsilon_{rppd} = |I| \, \frac{\sum_k R_k \delta_k}{\sum_k R_k}

with the sum over the segments k of a chain (extraction cuts a long resistor into segments in
series) and δ_k the relative deviation of each segment.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source
   * - ΔVth, Δβ/β, W and L of each MOS instance
     - the kit's mismatch library of sg13_hv_nmos and sg13_hv_pmos, which draws delvto, factuo, w
       and l for each instance; the bench reads them back as the instance's own parameters after
       the operating point
   * - the four coefficients of ε_MOS (-1, 1, 1 and -1 for \|I_D\|)
     - PSP; checked on single devices of the kit (devices record below)
   * - δ of an rppd segment
     - the statistical variation section of the kit's R3_CMC model code with the kit's rppd card
       (smm_rsh = 1.5 % um, smm_w = smm_l = 0.01 um^1.5): the sheet resistance scales by
       exp(0.01 nsmm_rsh smm_rsh / sqrt(W L)), the width grows by nsmm_w smm_w / sqrt(L) and the
       length by nsmm_l smm_l / sqrt(W), with W = w + 6 nm as the kit's rppd subcircuit hands it on
   * - gm, I_D, R_k, I and the node voltages
     - the same operating point
   * - T(n)
     - one DC sweep of small injections, one net at a time (below)

The kit draws each rppd's nsmm numbers as gauss(1, 1), so every resistor carries a common shift
of one sigma on top of its own draw. The model takes the whole drawn value, and the common part
cancels between matched halves.

Transresistances
~~~~~~~~~~~~~~~~

The deck adds one behavioural current source a net (binject_N), each active only while the
selector source vmodel_select sits on its index. One DC sweep of the selector then injects into
each net in turn, and every point starts from the one before, which costs about 20 Newton
iterations against about 60 for an operating point from the nodesets. We perturb every net through
which the elements carry more than 10 nA in all, with 10 % of that current and at most 1 uA. A net
below that carries deviations of a few percent of 10 nA, under 1 uV at the output's largest
transresistance. The sweep's first point must repeat the transistors' offset within 1 uV, or the
bench fails.

At tt the bench perturbs 65 or 66 nets. Over the 30 samples of M1 (below) the folding nodes and
the first-stage outputs give 2.08 to 2.15 mV per uA, with opposite signs on the P and N sides, and
the sources of the degenerated top sources and loop 1 sinks 1.84 to 1.90 mV per uA. The sources
of the top and bottom tracking outputs give 0.38 to 0.52 mV per uA. Common nets are not zero: the
tracking gate lines TRACKTOP and TRACKBOT give between -0.66 and +0.63 mV per uA, depending on the
sample, because each feeds a P and an N output whose mismatch turns a common current into a
differential one. The switch diodes, the VDDA/2 divider of loop 2 and the bias lines stay under
0.17 mV per uA, and NCS, PCS and the DAC group lines at code 0 under 0.005 mV per uA. The steering
mirror units stay in the model at every common mode, with whatever current and transresistance
the operating point gives them; at VDDA/2 they carry the keep-alive current only and add about
1 uV rms.

Trim
----

The DAC sinks the sum of its selected groups from FOLDTOPP for codes from 0 to +31 and from
FOLDTOPN for negative codes, so

.. math::

   V_{os}(c) = V_{os}(0) - T(\mathrm{FOLDTOP}_{\pm}) \sum_{g \in |c|} I_g

where I_g is the sum of the unit currents of group g (1, 2, 4, 8, 16), read at code 0, where every
group runs into VDDA through its dump switch. The trim step is the difference between adjacent
codes.

Gain, noise and distortion
--------------------------

The closed-loop gain follows from the open-loop gain A = (OUTP-OUTN) / (SUMP-SUMN) and the
feedback factor, the summing-node admittance Y_sum included:

.. math::

   G = \frac{Z_f / R_{in}}{1 + 1/(\beta A)}, \qquad
   \beta = \frac{Y_f}{Y_{in} + Y_f + Y_{sum}}

The bench takes Rin and Rf from the operating point's resistances of the feedback chains and A
from an AC analysis at 10 Hz.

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

``model`` is a command bench in signoff/mintrel.toml (``python3 -m mintrel.model``, the same eight
cells as ``trim``). It builds the trim bench's deck with mintrel.trim.write_deck and the
perturbation sources, and runs one ngspice session of the trim bench's kind, so every reading keeps
the sample's mismatch draw:

1. the levels transient and the operating point at code 0, 27 C, exactly as the trim bench reads
   its untrimmed offset (the transistors' offset);
2. every deviation, gm, current, resistance and node voltage of the elements, in the same
   operating point;
3. the perturbation sweep;
4. in the run without a mismatch sample only: the static sweeps, the AC analyses and the .noise
   analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - offset_error_mv
     - \|model - transistors\| of the input-referred pre-trim offset
     - model_offset, at most 0.3 mV on every sample
   * - offset_model_mv, offset_transistor_mv
     - the two offsets
     -
   * - thd_db
     - the model's THD at 2 Vpp differential and 100 kHz, run without a mismatch sample
     - model_thd (stretch), at most -80 dB
   * - gain, dc_gain_db, noise_nv
     - the model's closed-loop gain, the open-loop gain at 10 Hz and the input noise density at
       100 kHz, run without a mismatch sample
     -

The bench exits with 1 and prints no figure when ngspice reports an error, an operating point
falls back to the transient method, a value or a sweep point is missing or is not a number, the
perturbation sweep does not start from the transistors' operating point, or a drawn device matches
no schematic device. Each run leaves model_offset.txt in its folder, with every group's
contribution and every transresistance, and the run without a sample leaves model_distortion.txt.

A drawn finger takes the group of the schematic device that it matches by type, gate net, channel
nets, bulk, length and finger width, and the fingers of each schematic device must add up to its
width. The model therefore never depends on the extractor's device numbers.

Time
~~~~

A sample takes about 22 s of wall time. In M1 the transistors' reading took 16.4 to 21.7 s: the
36 us levels transient (about 17 s) and the operating point from its nodesets, as in the trim
bench. The model's own steps (values and perturbation sweep) took 3.9 to 5.1 s. An operating
point from the fixed tt levels alone, which would save the transient, fell back to the transient
method on sample 1, so the levels transient stays. The run without a sample adds about 16 s for
distortion and noise.

Results
-------

The runs are below. M1 is the sign-off bench itself. R1 to R4 are the commands that the make
targets model-trim, model-temperature, model-thd and model-devices run after R0, with their output in
build/model_records/NAME.txt. They run on the netlists and headers that R0 leaves: the nominal tt
run for the THD record and mismatch sample 1 for the others.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - View
   * - M1
     - ``signoff sim signoff/mintrel.toml model --corner tt -j 1 --out build/model_tt`` (30 samples
       and the run without a sample)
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

``make model-records`` runs R0 and then R3, R1, R2 and R4, each even when another fails.

Pre-trim offset (M1)
~~~~~~~~~~~~~~~~~~~~

On the 30 mismatch samples the model meets model_offset, the specification's 0.3 mV, on every
sample:

.. list-table::
   :header-rows: 1

   * - Figure
     - M1
   * - transistors' pre-trim offset
     - -1.858 to +1.118 mV, sigma 0.744 mV
   * - model's pre-trim offset
     - -1.842 to +1.114 mV, sigma 0.735 mV
   * - \|model - transistors\|
     - 0.0036 to 0.0592 mV (sample 11), mean 0.0216 mV
   * - model - transistors
     - mean +0.0004 mV, sigma 0.0255 mV
   * - nets perturbed
     - 65 or 66
   * - time per sample
     - 16.4 to 21.7 s for the transistors' reading, 3.9 to 5.1 s for the model's own steps

The whole run took 12 min 46 s of wall time on one core, extraction and the run without a sample
included, and peaked at 366 MB (GNU time around ``signoff sim``). The run without a sample gave
thd_db -122.66 dB (model_thd, the specification's stretch row at -80 dB, is met), gain 1.99994,
dc_gain_db 99.75 dB and noise_nv 16.81 nV/rtHz, all at source common mode VDDA/2.

The groups' contributions, as rms over the 30 samples:

.. list-table::
   :header-rows: 1

   * - Group
     - rms over M1
   * - top degeneration (XRTP, XRTN)
     - 0.373 mV
   * - loop 1 sinks (XMCMP/N, XMCSP/N)
     - 0.345 mV
   * - n pair
     - 0.312 mV
   * - p pair
     - 0.215 mV
   * - loop 1 sink degeneration
     - 0.114 mV
   * - bottom tracking
     - 0.106 mV
   * - top sources
     - 0.103 mV
   * - top tracking
     - 0.060 mV
   * - every other group
     - under 0.01 mV each

The degeneration resistors of the top sources are the largest single group, as the design review
expected when it asked the model to carry every rppd's deviation. The loop 1 sinks come close to the n pair, because they carry the whole
128 uA of each bottom sink on fingers of 6 um by 1 um.

Trim transfer (R1)
~~~~~~~~~~~~~~~~~~

The model's transfer against the transistors' at every code from -31 to +31, sample 1, 27 C:

.. list-table::
   :header-rows: 1

   * - Source common mode
     - Untrimmed, model
     - Untrimmed, transistors
     - Worst difference over the 63 codes
     - Greatest step, model
     - Greatest step, transistors
   * - 0 V
     - -1.2189 mV
     - -1.2210 mV
     - 0.0071 mV
     - 0.2601 mV
     - 0.2609 mV
   * - 1.65 V
     - -0.0071 mV
     - -0.0242 mV
     - 0.0226 mV
     - 0.2791 mV
     - 0.2799 mV
   * - 3.3 V
     - +0.4939 mV
     - +0.4625 mV
     - 0.0364 mV
     - 0.2636 mV
     - 0.2645 mV

The difference barely moves with the code, so it is the untrimmed offset's error plus under
10 uV from the DAC. The model's LSB step (the group-1 unit current times the FOLDTOPP
transresistance) is 0.231 mV at 0 V, 0.248 mV at VDDA/2 and 0.235 mV at VDDA. R1 took 343 s.

Offset over temperature (R2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each temperature has its own session and levels transient, and the model is fitted again there.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Untrimmed, model
     - Untrimmed, transistors
     - Worst difference over the 63 codes
     - Greatest step, model
     - Greatest step, transistors
   * - -40 C
     - +0.0039 mV
     - -0.0200 mV
     - 0.0278 mV
     - 0.2307 mV
     - 0.2315 mV
   * - 27 C
     - -0.0071 mV
     - -0.0242 mV
     - 0.0226 mV
     - 0.2791 mV
     - 0.2799 mV
   * - 105 C
     - -0.0234 mV
     - -0.0327 mV
     - 0.0170 mV
     - 0.3398 mV
     - 0.3409 mV

The drift per code (the worse of 27 to -40 C and 27 to 105 C) grows with the trim, as the trim
current's effect follows 1/gm over temperature. It is largest at code -31, -23.45 uV/C from the
model and -23.32 uV/C from the transistors, and the two never differ by more than 0.13 uV/C at
any code. At the code that sample 1 trims to (0) both give -0.2 and -0.1 uV/C. R2 took 345 s.

Distortion (R3)
~~~~~~~~~~~~~~~

The model's THD in dB at source common mode VDDA/2, with d and n fitted over +-1.85 V of
OUTP-OUTN:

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
draw:

.. list-table::
   :header-rows: 1

   * - Relative change of \|I_D\| per
     - nmos
     - pmos
     - Model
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
gives too much is the contact resistance, which does not vary with the draw.

Planted fault
-------------

tests/faults/dac_lsb_in_group2.patch ties the DAC's LSB unit to GROUP2 in both schematic and
layout, which LVS cannot see. On a copy with the patch applied, the model bench at tt without
mismatch (``signoff sim signoff/mintrel.toml model --corner tt --samples 0``) gave a trim step of
0.733 mV against 0.244 mV on the project, and the DAC bench on the transistors gave 0.733 mV, so
the sign-off's trim_step row catches the fault and the model follows it.

Open points
-----------

- A sample takes about 22 s against the aim of 20 s, because the levels transient alone takes
  17 s.
- The model is fitted at tt only, where its rows are. The records cover mismatch sample 1 alone.
- The model's THD at 2 Vpp and 100 kHz is fitted at source common mode VDDA/2 alone. There it
  reads -122.7 dB against -123.2 dB from the thd bench on the transistors (run C4 of the README,
  after the bench stopped keeping both ends of its two periods), while the thd bench's worst
  common mode, source common mode 0, reads -116.9 dB.
