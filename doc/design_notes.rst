Design notes
============

Each note records a failure met while building the macro, its cause and the fix. The notes up to
the supply note come from the first cut at the typical corner, the later ones from the corners and
the layout. Figures are from the schematic with estimated wire loads, at tt, 3.3 V and 27 C, unless
a note says otherwise.

Mirrors twelve percent high
---------------------------

The first bias block fed IREF into a low-voltage cascoded diode whose cascode gate came from a
quarter-width diode. The reference device then sat at a VDS of 0.19 V, at the edge of saturation,
while every mirror output worked at 0.6 to 2.5 V. Channel-length modulation made each output
carry 11 to 12 percent more than IREF, and the supply current grew with it.

We now take the cascode gate from a unit diode stacked on 65 kOhm, so the reference device works
at a VDS near 0.6 V, like the tails. The NMOS lines came back to within 5 percent of 10 uA. The
PMOS lines still run about 9 percent high, because their diode works at 0.87 V.

Outputs railed at the source common-mode extremes
-------------------------------------------------

The first cut amplified correctly at VDDA/2, but at source common mode VDDA both outputs went to
the supply and at 0 V the drivers carried 864 uA. The tracking legs of the two 1:3 mirrors were a
fifth of the diode width, drawn as one finger of another width, and the tracking outputs' rppd
resistors had other widths than their diodes' ones. The 220 uA tracking currents then missed
their ratio by more than the +-10 uA that loop 1 could correct.

The 1:3 mirrors are now built from identical units of Ib/5 (five in the diode, fifteen in the
output, one for the tracking leg), the tracking output resistors are ten diode widths of the same
length, and loop 1 covers +-30 uA. The function bench then met the gain at all three common modes.
The drivers still carry 600 uA at source common mode 0 and 270 uA at VDDA instead of a constant
400 uA, which sets the supply current at 0 V (see the supply note).

Noise bench operating point
---------------------------

The noise bench first drove the pins from one floating differential source held to the common
mode by 1 GOhm resistors. Every operating point failed and fell back to a transient one in a wrong
state, and the closed-loop gain read 0.13 at source common mode VDDA. Each pin now has its own
source, and the density is referred to INP-INN through the gain measured at the pins. The
operating points then converged without a fallback.

Operating points that needed the transient fallback
---------------------------------------------------

gmin and source stepping failed on the macro in many states: in the loop bench at source common
modes from 1.2 V and from 1.7 V upward, in the DAC bench at about half of the codes, and at every
mismatch sample of the trim bench. ngspice then found the point by its transient fallback, which
the trim search refuses. Starting guesses (.nodeset) on the output, first-stage and control lines
alone did not help, and with mismatch they made it worse, and so did raising srcsteps or gmin.

Two parts of the circuit had nodes with no defined operating point. The mirror diodes of the 1:3
mirrors and of the tracking sources carry no current in the band where both switches are off, so
their gates were set by leakage alone. The switch references fed a replica tail unit with 9 uA
against its own 10 uA, so a few percent of mismatch could leave the feed larger than the replica
and the node free to run to VDDA. We added 0.2 uA keep-alive sinks and sources to the four
diodes (placed so that their mirrored currents cancel in the branches) and now build each switch
reference from a switch unit diode at 8 uA over 0.22 V of rppd. With itl1 raised to 1000 the
nominal operating points converge without any stepping, and 13 to 17 of 30 mismatch samples
converge at every code of the trim search. The others still meet a fallback at some code, so
the trim rows are not measured on every sample yet.

Common-mode oscillation in the p switch transition
--------------------------------------------------

At source common modes from 2.2 to 2.6 V, where the p switch takes part of the p tail, both
outputs swung together from 0.05 to 3.2 V with a period near 600 ns. The function bench still
printed a gain (1.93) and a small common-mode error, because it averaged the outputs over the
idle window. A rise of both outputs lifts the summing nodes by a third, the p switch takes more
of the p tail, and the NMOS 1:3 mirror puts three times that into the n tail, so the n pair pulls
current from the top folding nodes. The top tracking source returns it, but one diode later:
its diode node works at 22 uA behind 41 kOhm. Until it does, the first-stage outputs fall and the
drivers raise the outputs further. With the tracking source replaced by an ideal mirror in a
scratch copy, the common-mode loops kept 42 and 39 degrees at 2.41 V, so the lag alone was the
cause.

Smaller tracking devices made the node faster, but lost 7 percent of their ratio at the rails,
where their outputs have 0.3 V of headroom, and the drivers starved at source common mode VDDA.
We kept the tracking sizes and instead gave the tail outputs of both 1:3 mirrors the same lag,
with 100 kOhm of rppd into their gates. The extra tail current and its cancellation now arrive
together. In 30 us transients at tt the outputs are quiet at 0.92, 2.2, 2.4 and 2.6 V, and a 100 mV common-mode
pulse at each transition midpoint leaves no swing 10 us later (transition bench). The function,
supply and rails benches now treat more than 10 mV of output common-mode swing in the idle window
as a wrong state.

Comparisons in the control language
-----------------------------------

The first transition bench set a flag with ``let wrong = abs(x) > 0.1`` and never printed its
figure. ngspice's ``let`` does not evaluate the comparison to 0 or 1, so the flag held a small
non-zero number and marked every run as failed. The benches now compare only inside ``if``.

Operating points that still fell back
-------------------------------------

With the keep-alive sources in place, plain Newton still ended in the transient fallback at
source common modes near 0.6 to 1.1 V and 1.6 to 1.9 V, and each such point took 35 to 50 s. Starting
from zero, Newton has to find the levels of two nested common-mode loops at once. We now give
every operating-point bench and the trim search the design levels of the bias, cascode,
common-mode control, summing and first-stage lines as .nodeset. The nodes of the tracking diodes
are left out, because their level moves with the source common mode and a fixed guess made the
transitions fail. The loop bench also failed at single levels when an operating point started
from the previous level's solution, so it reloads the circuit at each level (alterparam and
reset). An operating point now takes under a second, and the 34 levels of the loop bench converge
without the fallback at tt.

Drivers off their current at the source common-mode extremes
------------------------------------------------------------

Without mismatch the drivers carried 626 uA at source common mode 0 and 275 uA at VDDA. The
tracking outputs work 0.65 V further from their rail than their diodes and lost 3.4 to 4 percent
of their ratio to channel-length modulation, 8 to 9 uA. Loop 1 corrected it, but with about 0.18 mS
per side it needed 50 mV of first-stage offset, which the drivers turned into 150 to 200 uA.

The tracking outputs are now 10.34 and 10.4 diode widths instead of 10, and the drivers stay
within 419 to 428 uA over source common mode. With mismatch (rails bench, 30 samples) the drivers
still spread from 234 to 625 uA. Raising loop 1's sinks threefold cut both common-mode margins to
22 degrees, so loop 1 now drives fast sinks that set its crossing and three times that current
behind a 400 kHz low-pass, which gives it four times the gain at DC. The rails bench then read 346
to 443 uA.

Common-mode loops near 25 degrees
---------------------------------

Both common-mode loops crossed near 6 MHz with 23 to 30 degrees of margin. Loop 2's amplifier had
1.4 pF on VPL, its dominant pole near 80 kHz, and a second pole near 1.5 MHz came from the
outputs with loop 1 holding the first stage. A larger VPL capacitor only lowered both crossings
and both margins, since loop 1's gain on the first-stage outputs follows loop 2. We removed the
VPL capacitor, raised the sense bypass capacitors to 30 um square (a zero near 2 MHz) and gave
the amplifier three times its current, so that loop 2 crosses near 20 MHz where the phase has
recovered. The loop bench now reads 55 degrees at tt.

Unity-gain peak in the p transition
-----------------------------------

The unity-gain frequency was 56 to 59 MHz at mid range and at the rails, 66 MHz in the n transition
and 72 MHz at 2.5 V in the p transition, a spread of 28 percent. In the p transition the n pair
takes the steered current, and its gm grows with current faster than the p pair's (exponent 0.57
against 0.52 at tt). The NMOS steering mirror is now 1:2.6, which lowers that peak, while the
PMOS mirror stays at 1:3 because a smaller ratio there lowered the frequency at source common
mode 0 more than the peak. The spread is now 24.4 percent at tt.

Both mirrors are now back at 1:3 (see the note on the spread at 1:3).

Supply current at source common mode 0
--------------------------------------

After the rails fixes the supply bench read 2.012 mA at source common mode 0, where the steering
mirror and the bottom tracking sources add about 0.45 mA. As the plan sets out, the driver current
went first. The replica's feed is now five PMOS of 0.95 unit width, so each driver stands at 385
uA, and the supply bench reads 1.965 mA.

Top stack in triode at 3.0 V
----------------------------

At ss_3v0_105c the function bench read a gain of 1.939 and the loop bench an open-loop gain of 40 to
59 dB. The top sources and the PMOS cascodes were in triode (operating point at source common mode
0: -55 and -154 mV of saturation margin). The top stack took 1.0 V of rppd degeneration at wcs, the
cascode gate sat a fixed 1.15 V below VDDA, and the first-stage outputs sat at 1.73 V (1.82 V at
ss_3v0_m40c), one follower and one driver VGS above ground. That left 1.27 V for degeneration and two
saturated devices.

We re-split the 3.0 V stack:

- top degeneration 0.55 V and top tracking degeneration 0.5 V, so that both sit at one source level
  with 2 Ib in the tracking outputs,
- PMOS cascode gate from a replica of the top stack at 10 uA (XPCT, the top source unit at 1/7.7 of
  its W/L, under the cascode unit XPCP), so the top sources keep about 0.15 V over saturation as
  process and temperature move their saturation voltage,
- PMOS cascodes at 200 um and NMOS cascodes at 60 um, which lowers their saturation voltages,
- followers at 80 um, near weak inversion, which lowers the first-stage outputs by about 0.1 V.

The function bench now reads 1.9989 at ss_3v0_105c, and its least saturation margin of the stack and
the drivers is 108 to 135 mV at the four corners. The margin is smallest at ff_3v6_m40c, in the top
tracking outputs at source common mode VDDA.

Noise at ss_3v0_105c
--------------------

After the stack was re-split the noise bench read 25.8 nV/rtHz at ss_3v0_105c and source common mode
0. A .noise run with each device's share showed the p pair (alone at 4 Ib) at 15.4 nV/rtHz, the
bottom tracking outputs at 10.5 nV/rtHz (almost all flicker, 0.5 um long devices carrying 220 uA),
and the feedback resistors at about 12 nV/rtHz, all input-referred. The loop 1 sinks already had
0.66 V of degeneration instead of 0.3 V. We drew the bottom tracking outputs and their diode at four
times the area with the same W/L, which left 24.3 nV/rtHz at source common mode 0 and 24.0 at VDDA.
The margin is small because the top degeneration had to come down to 0.55 V for headroom.

Operating points that fell back at the cold corners
---------------------------------------------------

At ff_3v6_m40c and ss_3v0_m40c Newton, gmin stepping and source stepping failed at most source
common modes, and ngspice fell back to its transient operating point, so the loop, sweep, noise,
settle and DAC benches printed no figure there. The same happened at tt at 3.6 V, while tt at
3.3 V and -40 C at 3.3 V converged.

The cause was the benches' starting guess. Every bench set its nodesets to fixed tt levels at
3.3 V. The first-stage outputs were guessed at VDDA/2, but they sit at one follower and one driver
VGS above VSSA (1.49 V at ff_3v6_m40c, 1.58 V at tt, 1.78 V at ss_3v0_m40c), so the guess was 0.22
V off at 3.6 V. The bias lines move by up to 0.8 V between the cold corners (VTOP at 2.05 V at
ff_3v6_m40c and 1.20 V at ss_3v0_m40c), and near a rail the cross lockout pulls the idle switch's
reference to the other rail (VREFP at VDDA - 0.04 V at source common mode 0.2 V). Once the first
Newton run missed, gmin stepping followed a branch with the first-stage outputs near VDDA, which
exists only while gmin is above about 6e-8 S, and source stepping stopped on states that the
circuit really has at low supply. A slow supply sweep at source common mode 0.2 V shows them:

- Below 2.28 V at tt and 2.59 V at ss_3v0_m40c the lockout holds the n switch off at source common
  mode 0.2 V, which turns the bottom tracking off and starves the p pair.
- At ss_3v0_m40c the outputs stay near VSSA until the supply reaches 2.71 V.

Both are below the specification's 3.0 V and are left as they are. The start-up bench ramps the
supply over 10 us and reaches the intended state at every corner.

Each bench now starts with a levels transient. It powers the macro up from zero with uic, which
needs no operating point, and then ramps the source common mode slowly from 0 to VDDA. The level of
each nodeset node (bias, tail, reference, cascode, folding, first-stage and tracking lines) is read
at every common mode the bench visits and set with alterparam before that operating point. The trim
script does the same at each temperature it reads. The nodesets stay simulation aids: every figure
still comes from a converged operating point, which the benches check for the intended state, and
any fallback still voids the bench. With the levels, the loop, sweep, noise, settle and DAC benches
converged at every point at both cold corners, each run once with signoff sim.

Earlier searches that did not find the cause are kept in the attempts. They showed that the rppd
models are not the cause (all 43 units as linear resistors still failed), that the fallback state
is a true solution, and that at trim code 0 the DAC's SUM node floats. At code 0 no current flows
through SUM, so leakage alone holds it about a threshold below VDDA, and the simulator sees a node
of over 100 MOhm. We added no keeper, because a bleed large enough to matter moves the codes next to
zero apart.

Second stable state of the switch loop
--------------------------------------

At ss_3v0_m40c with IREF before VDDA both switches sat at 726 and 329 uA and the outputs at 0.03 V,
and a start with both steering mirrors held on latched at all three source common modes. Nothing
kept the two switches from conducting together, and once both did, the 4 Ib tails pushed both common
sources past their thresholds, so the state held itself. Moving the thresholds was no way out: the
n tail loses 1 % of its current below 0.38 to 0.40 V of drain and the p tail below 0.20 to 0.26 V,
while the switches are fully on 0.25 to 0.27 V from their rails.

We added a cross lockout. Each steering mirror has one more unit (XMLN, XMLP) that draws a fifth of
its switch's current from the other switch's reference, which is fed with about 8 uA, so a switch
carrying more than about 40 uA holds the other off. Near mid range the lockout units carry about
0.04 uA. A slow staircase of the source common mode from 0 to VDDA and back, with IREF early, gives
the same states both ways at all four corners, with 9 x y at most 0.010 and both switches together
at most 0.66 uA. A start with both mirrors held on now returns to the intended state. The price is
a slower recovery from a rail-to-rail common-mode step at tt (0.53 us against 0.22 us).

Spread at 1:3
-------------

With the NMOS mirror back at 1:3 the unity-gain spread at tt rose to 28.3 %. Three causes were
found. The n pair's gm rises faster with current (2.2 times at 4 Ib, against 2.05 for the p pair),
and at a given gm/ID this ratio does not change with W and L, so holding it at 2 would cost about 40 %
of gm_n. The PMOS unit line in bias ran 9 to 12 % high, because its NMOS feed works at a VDS near
VDDA - 0.9 V against the reference diode's 0.6 V, so the n pair got 4.3 times its mid current at
VDDA and the p pair only 3.7 times at VSSA. And the rails balance where gm_n/gm_p is near 0.93.

We drew the p pair at 140u/2.85u, which puts gm_p 8 to 13 % above gm_n at mid range, and the PMOS
line's feed at 0.92 of a unit. The spread is now 19.6 % at tt and 16.5 % at ss_3v0_105c. Note that
this departs from the plan's gm_n = gm_p within 5 %.

Top tracking after the headroom change
--------------------------------------

With the top tracking degeneration at 0.5 V instead of 0.9 V, the drivers stood at 410 and 422 uA at
source common mode 0 and VDDA/2 but at 490 uA at VDDA. The tracking outputs now work at a smaller VSD
than their diode and carry about 5 % more per width than the 10.34 diode widths assumed, so loop 1
took the excess up with first-stage offset. At 9.85 diode widths the drivers read 389, 401 and 403 uA.

Bench probes on extracted netlists
----------------------------------

Magic renumbers and splits the devices of a drawn block, so probes such as
@n.xdut.xswitch.xmsn.nsg13_hv_nmos[ids] fail on the extracted core. Every bench now reads the devices
of drawn blocks through sense replicas (benches/sense.spice): a kit device of the same W, L and
fingers whose terminals are unity copies of the real device's nets, with its own mismatch draw turned
off. On the schematic they read the real devices to 3e-10 %, and on an extracted netlist the sum of
the fingers to 0.005 %. A test holds every replica to its schematic device. Two failures were met on
the way:

- the loop bench breaks the loop at the summing nodes, so the pair replicas first sat on the wrong
  side of the break and the run stopped on a singular matrix,
- a replica cannot follow its device's mismatch, which put the n switch reading 4 % rms off at the
  rails and would have voided about a quarter of the 30-sample rails runs, so the rails bench reads
  the switch current from a replica of its five-unit PMOS diode instead (within 0.7 %).

Net names survive extraction only while netgen matches the block, so a layout that fails LVS
leaves the replicas on floating nets and the bench stops.

Benches that judge the state
----------------------------

- A fixed switch limit of 1.1 Ib voided good states, because the p switch carries its whole tail,
  which ran up to 124.7 uA with mismatch. The limit is now 1.1 times the switch's own tail, read in
  the same state.
- .save suppressed the noise vectors, so the noise bench keeps everything (56 MB).
- ngspice read ``$share.raw`` as one variable name, so the noise share files have no extension.
- ``let const.x`` only assigns to a vector that exists, so every const vector is created first.
- ``linearize`` opens a new plot, so the THD bench checks the state before it.
- On the extracted core at tt, the loop bench printed every figure but was voided, because the
  first point of its switch loop sweep fell back while every ac operating point converged. The
  sweeps now form their own bench, so a fallback there voids only switch_loop_gain. Running an
  operating point before each sweep did not help, as that operating point fell back in turn.
- With IREF rising during the supply ramp, the levels transient of the schematics (not of the
  extracted core) stopped at 7.35 us on a time step too small at IREF. IREF now follows the ramp.
- With the levels in place, the switch loop sweeps in 0.1 V steps still fell back at 10 points at
  ss_3v0_105c and 8 at ss_3v0_m40c, each point starting from the last one's solution. The sweeps
  now run in 20 mV steps, which hold every 0.1 V point, and converge at every corner.
- ngspice keeps one maximum step for a whole transient, so the idle window is paced by an
  isolated 93.7 MHz sine on 1 pF, which 20 ns steps cannot alias, and the bench checks that its
  largest step there is under 1 ns.

Layout
------

- The nmosHV PCell draws three Activ shapes, and taking a contact square as the active area made
  the units overlap and shorted every port to the substrate. The extent of all Activ shapes is used.
- The DAC gate line ran out through the end dummy's gate and shorted TAILN to VSSA. It now rises to
  a track above the array through a Metal2 jumper.
- M1.b and V1.c1 errors at the DAC gate pad and line end, fixed by moving the pad 0.04 um out and the
  via 0.3 um in.
- The p-pair fingers are 32.5 um tall in two rows, which left P+ more than 20 um from the n-tap ring
  (LU.a). Tap bars now run across each island between rows.
- The cparasitic wire loads count as ideal elements in LVS, so they left the drawn schematics.
- The rppd PCell's l is one stripe, and Magic adds 2 w + 0.18 um for each bend, so a bent 385 um
  resistor extracted at 400 um. The stripe is now (L - b (2 w + 0.18)) / (b + 1) on the 5 nm grid.
- The DAC's middle row lay more than 20 um from a substrate tie. The kit's LU.b passed it, because it
  flags an N+ area only when no part of it is within 20 um, and the row's ends are. Ties now run
  under the inner rails, and the drawing script checks every part of every N+ area.

Schematic and extraction
------------------------

The four drawn blocks add 5.1 pF of wiring capacitance in all, 3.3 pF of it in the folded cascode,
whose source pairs and degeneration are spread in common centroid. At tt the extracted core (run
C6) and the schematics (run S3) give the same gain (1.9998), output common mode (7.2 mV),
saturation margin (156.6 against 156.5 mV), supply current (1.960 against 1.958 mA) and noise (18.7
against 18.8 nV/rtHz), and the extracted core settles in 58.0 ns against 57.3 ns. The loop feels
the wiring more. The unity-gain frequency moves from 57.8 to 57.5 MHz, the differential phase
margin from 69.0 to 68.2 deg, and the common-mode phase margin from 55.2 to 51.8 deg, the largest
change between the two views. The README's results table gives both views with their runs.

Margins
-------

We aimed for 10 % of margin at the worst corner. On the extracted core (the README's run C6) the
rows with the least margin, and what sets each, are:

- supply_current, 1.960 mA against 2 mA at tt (2.0 %). The two drivers take 0.78 to 0.80 mA of it,
  held near 390 uA each by loop 1 for the 2 pF loads, and the rest is the pairs' tails, the folded
  cascode and the bias lines. The aim of 1.8 mA is not reached.
- pm_cm, 46.9 deg against 45 at ff_3v6_m40c (4 %), set by loop 1 at source common mode VDDA.
- noise, 23.5 nV/rtHz against 25 at ss_3v0_105c (6 %), set by the folded-cascode sinks and tracking
  outputs, whose degeneration is bounded by the 3.0 V stack (see the noise note).
- offset_trimmed_rails, 1.41 mV against 1.5 on the worst of 30 samples (6 %), set by the input
  pairs' hand-over, the tracking outputs and the network in about equal parts (see the note on the
  trimmed offset at the rails).
- rails_driver_most, 453 uA against 500 on the worst mismatch sample (9 %), set by the range of
  loop 1 against the tracking chain's mismatch.
- ugb_spread, 22.5 % against 25 at ff_3v6_m40c (10 %).
- saturation_margin, 119.9 mV against 100 at ss_3v0_105c (20 %), set by the PMOS cascodes (XMCPP,
  XMCPN) of the top stack at 3.0 V and mid common mode. At the crossings with wcs passives at 105 C
  the row is missed (doc/crossings.rst).

Folding nodes at the range crossings
------------------------------------

The first ``make crossings`` run missed the saturation margin at three crossings. At
ff_3v6_m40c_rcwcs the NMOS cascodes kept 91.0 mV, and at ff_3v0_105c and ss_3v0_105c_rcbcs the
bottom tracking outputs kept 99.7 and 98.8 mV at source common mode 0. Both sit on the folding
nodes FOLDBOTP and FOLDBOTN, one above and one below. The node follows VCN, which was a unit-density
diode over 115 kOhm of rppd at 10 uA. The diode tracked the cascodes' VGS over temperature, and the
resistor moved VCN by about 0.2 V from bcs to wcs, while the first-stage outputs above the cascodes
are held by loop 1 at a follower and driver replica and follow neither. So the node sat too high
for the cascodes with fast cold devices and slow resistors, and too low for the tracking outputs
when hot.

An operating point of the bias block alone at the eight corners gave the window that each corner
left for VCN. We drew the diode at a quarter of its width (2.5 um by 0.5 um), so it runs at four
times the cascodes' current density nearer its zero-temperature point, and VCN rises about 50 mV
more than the cascodes' VGS from -40 to 105 C. Its resistor went from 443 to 415 um to keep the
typical level. The crossings now read 117.1 to 149.3 mV (doc/crossings.rst).

Levels transients that did not start from zero
-----------------------------------------------

On the schematics the trim bench failed its first mismatch sample at tt. The levels transient at
-40 C stopped 0.2 ns after its start on a time step too small at VREFP, so the bench printed no
figure. The extracted core, which CI runs, passed the same sample.

The cause was in every levels transient. ngspice takes the nodesets as initial values under uic,
so a transient that should power the macro up from zero started with the bias, cascode, folding and
first-stage lines at their nodeset levels while VDDA was still at 0 V. The benches' single levels
transient started from the fixed tt levels. The trim script's second one, at -40 C, started from
the levels that the 27 C transient had set, and on that sample it could not leave them.

The nodesets are now scaled by (1 - levels), so they read zero during a levels transient, and the
loop and sweep benches raise levels for theirs as the other benches already did. Every levels
transient now starts from zero as the start-up bench does. The trim bench on the schematics then
passed both samples at tt (0.118 and 0.098 mV after trim, ``signoff sim signoff/mintrel.toml trim
--corner tt --samples 2 --schematic``).

Leakage in the THD record
-------------------------

The THD bench read -100.0 dB at all three source common modes. Its record holds two periods of
100 kHz on a 4 ns grid from 10 to 30 us, and the last point repeats the first one period on. With
that point kept, the mean over the record leaks the fundamental into every harmonic. In a small
deck with the bench's arithmetic, a sine with a third harmonic at -100 dB read -78.5 dB at 0.3 rad
of phase, so the figure depended on the phase of the output and could overstate the distortion.
The bench now drops the last point, and the same deck reads -100.0 dB. On the extracted core at tt
the bench then read -116.9 dB at the worst of the three common modes (``signoff sim
signoff/mintrel.toml thd --corner tt``).

Offset contributors
-------------------

The model bench splits each sample's pre-trim offset by matched group. Over the 30 samples at tt
of run C6 the largest shares (rms) are the n pair (0.32 mV), the top sources' degeneration
resistors (0.27 mV), the p pair (0.25 mV) and the loop 1 sinks (0.22 mV), on the extracted core
(doc/model.rst). The loop 1 sinks carry the whole bottom current, so their mismatch reaches the
folding nodes as directly as the pairs'. The untrimmed offset stays within the DAC's range with the margin of the
offset_untrimmed_range row.

Trimmed offset at the rails
---------------------------

The trim at VDDA/2 left the first network's samples far from zero at the rails. Each side's Rf/Rin
ratio converts the distance between the source common mode and the output common mode into output
offset, so a ratio mismatch of the two sides appears at the input as (Vic - Voc) times that
relative mismatch over 3. With 62 um2 rppd units the model bench gave the network alone 1.44 mV rms
of the change from VDDA/2 to a rail, on 30 samples at tt (``signoff sim signoff/mintrel.toml model
--corner tt`` on commit 94aea64, the first network).

The units are now 983 um2 (w=16u, l=61.4u), so the sheet term falls four times and the width term
stays six times below it. Each summing node gains about 45 fF of the units' ends. The loop bench read
pm_diff 68.2 deg at tt and 65.0 deg at ff_3v6_m40c, 2 deg less than before, and noise and settling
at ss_3v0_105c were 23.5 nV/rtHz and 77.1 ns (each ``signoff sim signoff/mintrel.toml BENCH
--corner C`` on the extracted core), so we kept Cf as it was.

The trim bench now reads the trimmed code at both rails (offset_trimmed_rails). With the larger
units the model bench's contributions to the change from VDDA/2 to a rail are, in rms over 30
samples at tt, 0.31 to 0.39 mV from each input pair, 0.25 to 0.36 mV from the tracking outputs and
their degeneration, and 0.26 mV from the network, 0.65 to 0.67 mV in all. The pairs hand the gm over
to each other at the rails, and the tracking outputs carry current only there. Two scratch decks
that read the offset at code 0 at 0, VDDA/2 and VDDA on 30 samples, with the tracking outputs at four
times their area and then also the pairs at twice theirs, gave standard deviations of 0.58 to
0.68 mV against 0.66 to 0.78 mV for the committed design in the same deck, within the spread of a
30-sample estimate. We kept neither, because each also changes a drawn block and the summing-node
load.

Trim readings at the rails
--------------------------

The first rail readings took their operating point from the nodesets of the levels transient at
VDDA/2 and fell back to the transient method at source common mode 0 on two samples. The trim
session now runs its levels transient at each source common mode it reads. A rail reading also
needs the n switch's whole tail current, which a copy of the switch read about 4 % low under
mismatch, near the guard's limit of 1.1 times the tail, so the trim and model benches read the n
switch through a copy of its PMOS diode, as the rails bench does. The levels transients now take
200 ns steps, which cut a trim sample from about 130 to 88 s.

Cascode gate at the hot crossing
--------------------------------

VCN was a diode over 415 um of rppd at a fixed current, so it rose about 0.23 V from bcs to wcs
resistors while loop 1 held the first-stage outputs at the driver replica, which does not move with
R. At fast devices, wcs passives and 105 C the NMOS cascodes left saturation (-67.7 and -101.7 mV
at 3.0 and 3.6 V, dc_gain 60.4 dB). VCN is now a cascode unit over a tap of a copy of loop 1's
replica level. The copy puts the folding nodes at about half the first-stage level, and the tap's
current adds about 0.4 V that rises with the rppd corner, which the degenerated bottom stack needs.
The diode at four times the cascodes' current density is gone.

The crossing configuration's dc_gain now holds, but its saturation margin reads 40.0 and 27.2 mV.
At that crossing the margins of the NMOS cascodes (at VDDA/2) and the bottom tracking outputs (at
source common mode 0) add up to 83 to 97 mV at 3.0 V for every VCN tried, the old one included, so
VCN only moves margin from one to the other (doc/attempts/saturation_margin_crossing_1 to 3). About
110 mV more room is needed between the first-stage outputs and the bottom stack, in loop 1's replica
level or in the drawn bottom stack's degeneration. The row stays on signoff/pending.

A model that agreed by construction
-----------------------------------

The first model bench read each seed's transistor offset and then every device's gm, ids and
transresistance from that seed's own operating point, so the model's offset was the first-order
expansion of the very simulation it was compared with, and a wrong netlist would have agreed too.
The bench now fits the sensitivities once per corner from the nominal macro under a lock file, and
each seed contributes only its drawn deviations, read from a session that runs no analysis. Two
things surfaced on the way. The kit's nominal rppd reports nsmm_rsh, nsmm_w and nsmm_l as 1 and
turns them off with sw_mman, so the bench multiplies them by sw_mman. Short channels lose current
much faster than 1/L (a relative slope of -2.1 at 0.5 um), which left one sample 0.25 mV off at
VDDA, so the fit also runs each MOS size once as a single device with W and L moved by 0.5 %.
