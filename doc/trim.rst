Production trim
===============

Mintrel's offset is trimmed once per part in production by the 6-bit sign-magnitude DAC on the
static pins TRIM5 (sign) and TRIM4..TRIM0. The tester shorts INP and INN at VDDA/2, sets a code on
the trim pins and measures OUTP-OUTN. The input-referred offset at that code is
(OUTP-OUTN) / 2. mintrel/trim.py searches for the code of least offset, and the command line in
mintrel/trim_command.py runs that search on tester readings or on parts simulated in ngspice, and
reports the code, the residual and a verdict for every part.

The specification's procedure trims at a source common mode of VDDA/2. An application that works
at one source common mode can trim there instead, since the code is a pin level that the
microcontroller can rewrite. The code found at VDDA/2 does not hold the offset at the rails,
because each side's Rf/Rin ratio mismatch and the handover between the input pairs turn the source
common mode into output offset. The trim bench reads it there (see below).

Both sources of readings go through one guard, so a reading that can't be trusted stops its part
with its own error instead of moving the code.

Search
------

The search is the same for every source:

- The offset at code 0 is the untrimmed offset, and its sign gives the side. A positive offset is
  trimmed with negative codes (TRIM5 high), which lower OUTP-OUTN.
- The magnitude is found bit by bit from 16 down to 1. A bit is kept when the offset at that
  magnitude is still on the starting side.
- A ±1 code check follows. While a neighbour of the code reads an offset nearer zero, the code
  moves to it. The code then never has a better neighbour, even where the DAC is not monotonic
  (at the 15/16 carry).
- A fresh reading at the chosen code gives the residual. For a simulated part it comes from a new
  ngspice session, and it must agree with the search within 10 uV, or the sample did not keep its
  mismatch draw.

With averaging on, every code is read at least 4 times and until the standard error of the mean is
below 30 uV, at most 64 times. The fresh reading is averaged in the same way. A part that still
reads noisier after 64 readings fails with NoisyReading.

A part is out of range when no code reaches the other side of zero, so code +31 or -31 still leaves
the offset on its starting side.

Command line
------------

The production command is ``python3 -m mintrel.trim_command``:

.. code-block:: sh

   python3 -m mintrel.trim_command readings lot.csv
   python3 -m mintrel.trim_command next lot.csv --part W07-X12Y03
   python3 -m mintrel.trim_command simulate --corner tt --seed 1 2 3
   python3 -m mintrel.trim_command readings lot.csv --common-mode 0.4

.. list-table::
   :header-rows: 1

   * - Command
     - Option
     - Default
     - Meaning
   * - readings FILE
     - ``--vdd V``
     - VDDA of the tt corner (3.3 V)
     - forced supply, against which each reading's VDDA is checked
   * -
     - ``--average``, ``--no-average``
     - on
     - averaging of each code's readings; off when the tester delivers averaged readings
   * -
     - ``--limit MV``
     - the specification's offset_trimmed limit (0.6 mV)
     - largest residual of a trimmed part, either sign
   * -
     - ``--common-mode V``
     - VDDA/2
     - source common mode at which the tester shorted INP and INN, 0 to VDDA; it is named in the
       report
   * - next FILE
     - ``--part NAME``
     - required
     - the part whose next code is wanted; ``--vdd`` and ``--average`` as above
   * - simulate
     - ``--corner NAME``
     - tt
     - a corner of signoff/mintrel.limits.toml (process, VDDA, resistors and capacitors)
   * -
     - ``--seed N ...``
     - no mismatch
     - mismatch samples, one part each
   * -
     - ``--netlist FILE``
     - the schematics under spice/
     - the leaf cells, for example an extracted netlist
   * -
     - ``--top FILE``
     - spice/mintrel.spice
     - a stand-in for the top subcircuit, simulated without starting guesses
   * -
     - ``--out DIR``
     - build/trim/CORNER
     - run folder, one subfolder per part with its deck and ngspice logs
   * -
     - ``--common-mode V``
     - VDDA/2
     - source common mode of the shorted inputs, 0 to VDDA; the levels transient runs there too
   * -
     - ``--average``, ``--limit``
     - off, 0.6 mV
     - as above; a simulation has no noise, so averaging only repeats it
   * - sweep
     - ``--run DIR``, ``--samples N``
     - required
     - a sign-off trim run folder and its samples 1 to N (see Offset over source common mode)
   * -
     - ``--out FILE``, ``--jobs N``
     - required, 1
     - the text table, and samples simulated at once (1 or 2)

The search is the same at every source common mode, and so is the guard. The limit stays the
specification's unless ``--limit`` is given.

Trim bench
----------

``python3 -m mintrel.trim`` without arguments is the sign-off's trim bench, and it refuses
arguments. It reads SIGNOFF_* from the environment and runs the search on one simulated sample at
VDDA/2 and 27 C. The fresh session then reads the chosen code at -40 C and 105 C, and at 27 C with
the inputs shorted at source common mode 0 and at VDDA. It prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
   * - trim_code
     - the code found at VDDA/2
   * - offset_untrimmed_mv
     - signed offset at code 0
   * - offset_trimmed_mv
     - \|offset\| at the code, from the fresh reading
   * - offset_temp_mv, drift_uv_per_c
     - greatest \|offset\| at -40 and 105 C, and the greater drift from 27 C
   * - offset_rails_mv
     - greater \|offset\| at source common mode 0 and VDDA
   * - cmrr_db
     - 20 log10(VDDA / \|offset(VDDA) - offset(0)\|), input-referred, from the same two readings

Every reading passes the same guard. At a rail one input pair is off, so its switch must carry at
least half of its tail and the other switch must be off. The levels transient that gives the
nodesets runs again at each source common mode, because an operating point at the rail from the
nodesets of VDDA/2 fell back to the transient method on sample 1 at tt, extracted view (the
fallback is refused). The bench also writes the signed rail offsets to its log.

Readings file
-------------

A readings file is plain text with one reading a line and comma-separated fields, without quoting.
Lines that are empty or start with ``#`` are skipped. The first other line is the header, which must
name exactly these columns in this order:

.. code-block:: text

   part,sequence,time_s,code,outp_outn_v,output_cm_v,vdda_v,trim5_v,trim4_v,trim3_v,trim2_v,trim1_v,trim0_v

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - part
     -
     - part name, of letters, digits and ``_ . -``
   * - sequence
     -
     - the part's reading count, from 1, in the order the readings were taken
   * - time_s
     - s
     - time of the measurement on the tester's clock, increasing with sequence
   * - code
     -
     - the code the tester set, -31 to 31 (negative with TRIM5 high)
   * - outp_outn_v
     - V
     - OUTP-OUTN with INP and INN shorted at VDDA/2, or at ``--common-mode``
   * - output_cm_v
     - V
     - (OUTP+OUTN) / 2
   * - vdda_v
     - V
     - VDDA measured at the part
   * - trim5_v .. trim0_v
     - V
     - the levels measured on the six trim pins

Each part's readings of one code are used in sequence order. The search takes the first ones and
the fresh check the ones after them. Parts may be interleaved, as a multi-site tester writes them.
tests/cases/trim_tester.csv holds two parts with one averaged reading a code:

.. code-block:: text

   part,sequence,time_s,code,outp_outn_v,output_cm_v,vdda_v,trim5_v,trim4_v,trim3_v,trim2_v,trim1_v,trim0_v
   W07-X12Y03,1,0.0125,0,2.600000e-03,1.6507,3.3003,0.0030,0.0030,0.0030,0.0030,0.0030,0.0030
   W07-X13Y03,1,0.0185,0,-4.200000e-03,1.6496,3.2998,0.0030,0.0030,0.0030,0.0030,0.0030,0.0030
   W07-X12Y03,2,0.0250,-16,-6.280000e-03,1.6508,3.3003,3.2973,3.2973,0.0030,0.0030,0.0030,0.0030

A tester program that does not run the search itself asks for each code in turn. It starts the
file with the header line, and for each part it runs ``next``, which prints either ``measure CODE``
or ``done``. After ``measure CODE`` it sets that code, measures, appends the line and asks again.
Each call replays the search on the readings so far, so the readings taken are exactly the ones the
search needs. When every part is done, ``readings`` gives the report. A tester that sweeps every
code instead must take enough readings at each code for the search and its fresh check.

Checks on every reading
-----------------------

Every reading the search uses passes the guard in mintrel/trim.py, and a file is also checked as a
whole when it is loaded. The first failure ends the part with the error below, and the other parts
of the lot go on.

.. list-table::
   :header-rows: 1

   * - Error
     - Raised when
   * - MissingCode
     - the file holds no reading left at a code that the search asks for
   * - GarbledReading
     - a field is not a number, or is nan or inf, a line has the wrong count of fields, or sequence or
       code is not a whole number in its range; a line whose part name is garbled fails the file
   * - RepeatedReading
     - one sequence number appears twice for a part
   * - StaleReading
     - a reading's time is not later than that of the reading before it, so the tester handed over an
       old result
   * - WrongCode
     - the code decoded from the trim pins is not the code that was set (each pin is high above VDDA/2)
   * - OutOfRange
     - VDDA is more than 1 mV from ``--vdd``, the six trim pins sit more than 0.1 VDDA (summed) off
       their rails, the output common mode is more than 25 mV from VDDA/2, or OUTP-OUTN is beyond
       ±0.25 V (a saturated amplifier)
   * - NoisyReading
     - the standard error of a code is still above 30 uV after 64 readings

A simulated reading is also refused when its operating point fell back to a transient one or
failed (OperatingPointError), when ngspice printed a stale or repeated tag, when it was analysed
at another temperature, or when a current switch sits in a state that the macro must not reach.

Report and exit status
----------------------

The report lists every part:

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - part
     - part name; a simulated part is CORNER_seedN, or CORNER_nominal without mismatch
   * - code
     - the trim code to be programmed
   * - residual_mv
     - signed input-referred offset at that code, from the fresh reading
   * - untrimmed_mv
     - signed input-referred offset at code 0
   * - readings
     - readings used, the fresh ones included
   * - verdict
     - trimmed, out-of-range, over-limit or bad-readings

The first line names the source common mode of the trim, with "(VDDA/2)" after it for the
specification's procedure. A part with bad readings shows ``-`` for every figure, because no figure
is taken from readings that failed. Below the table each part that is not trimmed gets one line
with the reason, and the last line counts the lot and names the exit status.

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every part trimmed
   * - 1
     - the script itself failed (an uncaught Python error)
   * - 2
     - wrong command line, or a readings file that is missing or has no valid header
   * - 3
     - every reading good, but at least one part could not be trimmed (out-of-range or over-limit)
   * - 4
     - bad readings for at least one part, or none at all

A part at the end of the range whose residual still meets the limit is trimmed. Bad readings
outrank an untrimmable part, because a retest may change that part's verdict.

Simulated parts
---------------

``simulate`` writes a header that loads the kit's models at the corner as the sign-off does, with
the mismatch sections and ``.option seed=N`` when a seed is given, so seed N is the sign-off's
mismatch sample N. The corner sets the process, VDDA and the passives, and the search always runs
at 27 C. The kit is found through PDK_ROOT, and mintrel/kit.py writes the ngspice start-up file.
The deck is the sign-off bench's own (write_deck) with the macro's starting guesses and the levels
transient. With ``--common-mode`` the deck's shorted-input source is a parameter, which ramps up
with VDDA in the levels transient. Parts run one after the other, each in one ngspice process on
one thread.

We ran seed 2 at tt on both views. The extracted view takes the cells netlist that a sign-off run
leaves in its run folder, which holds the four drawn blocks as extracted and the other four as
schematics:

.. code-block:: sh

   python3 -m mintrel.trim_command simulate --corner tt --seed 2
   signoff sim signoff/mintrel.toml trim --corner tt --samples 2 --out build/trim_extracted
   python3 -m mintrel.trim_command simulate --corner tt --seed 2 --netlist build/trim_extracted/spec/trim/tt_sample_2/cells.spice

.. list-table::
   :header-rows: 1

   * - View
     - Code
     - Residual
     - Untrimmed
     - Readings
     - Verdict
     - Wall time
   * - schematic
     - 1
     - 0.0981 mV
     - -0.1489 mV
     - 8
     - trimmed
     - 16 s
   * - extracted
     - -4
     - -0.0765 mV
     - 0.9251 mV
     - 8
     - trimmed
     - 43 s

On each view the code, the untrimmed offset and the size of the residual equal those of the sign-off's trim bench
at sample 2 (``signoff sim`` with ``--schematic`` for the schematic view). The two views differ
because extraction splits and renumbers the devices, which then draw other mismatch.

Offset over source common mode
------------------------------

The own row offset_trimmed_rails takes offset_rails_mv from the trim bench on the 30 mismatch
samples at tt. For the whole curve, ``make offset-common-mode`` runs the trim bench on those
samples with the sign-off, which leaves each sample's seeded header and netlist in its run folder,
and then ``sweep`` on them:

.. code-block:: sh

   signoff sim signoff/mintrel.toml trim --corner tt --samples 30 -j 2 --out build/common_mode/run
   python3 -m mintrel.trim_command sweep --run build/common_mode/run --samples 30 --jobs 2 --out build/common_mode/offset.txt

``TRIM_RUN=FOLDER`` names a sign-off run folder that holds the trim samples already (such as
build/signoff/mintrel after ``signoff run``), which skips the first step, and ``JOBS=N`` sets how
many samples run at once.

``sweep`` trims each sample by the search at VDDA/2 and 27 C, then reads that code at nine source
common modes from 0 to VDDA in eighths, each after its own levels transient. The table in
build/common_mode/offset.txt has a line per sample with the code, the signed offset at each source
common mode and the CMRR from the two rails, and a line with the sigma of each column. A sample or
a point that fails reads ``failed``, and its error is listed below the table. Every sample and
point is written before the command exits with 4 if any failed, and the target fails if the
sign-off run or the sweep did. ``SAMPLES=N`` limits both to samples 1 to N.

We ran it on the 30 samples of the README's run C6 (``make offset-common-mode
TRIM_RUN=FOLDER JOBS=8`` with that run's folder, extracted view, tt, 27 C), in 10 minutes of wall
time, and no sample or point failed. The offsets at 0, VDDA/2 and VDDA equal the trim bench's
readings of the same run. The sigma of the trimmed offset over the samples is:

.. list-table::
   :header-rows: 1

   * - Source common mode
     - 0 V
     - 0.41 V
     - 0.83 V
     - 1.24 V
     - 1.65 V
     - 2.06 V
     - 2.48 V
     - 2.89 V
     - 3.3 V
   * - sigma (mV)
     - 0.695
     - 0.651
     - 0.441
     - 0.148
     - 0.066
     - 0.094
     - 0.361
     - 0.626
     - 0.668

The greatest \|offset\| of any sample at any source common mode is 1.410 mV (sample 18 at 0 V),
inside offset_trimmed_rails. 17 of the 30 samples exceed 0.6 mV somewhere in the range, mostly
beyond 0.8 V from mid supply, where one input pair carries the whole gm. The offset is not a
straight line in the source common mode, and on 8 samples the greatest \|offset\| lies between the
rails, at most 0.06 mV above the larger rail reading (sample 1), so the two rail readings nearly
bound it. The CMRR from the rails ranges from 62.7 to 91.3 dB with a median of 70.4 dB. The
datasheet shows the curve.

With its levels transients at 20 ns steps a trim bench sample took 129 to 131 s with the rail
readings (``signoff sim signoff/mintrel.toml trim --corner tt --samples 2 -j 2``), against 83 to
86 s without them. At 200 ns steps, as now, a sample takes about 88 s with the rail readings, and
the sweep took about 2.6 minutes a sample with eight at once.

Tests
-----

tests/test_trim.py holds the search on synthetic parts of known sign and size (both signs, the 15/16
carry, beyond both ends of the range, fixed-seed noise), the garbled, stale, repeated and
out-of-range readings, the switch state at each rail, the rail figures of a synthetic part with
unequal rails in both orders and a garbled rail reading, and the stand-in circuit in ngspice. The
stand-in's resistor from INP to OUTP raises its offset by 2.0 mV from source common mode 0 to VDDA,
and an inverter on INP turns each of its switches on at its rail. tests/test_trim_command.py runs
the command line: synthetic sites that measure through ``next``, a lot trimmed at a source common
mode of 0.4 V with a known offset there, one test for each error in the table above (and a garbled
reading at 0.4 V), whole files that can't be used, ``simulate`` on the stand-in at VDDA/2 and at
source common mode 0, where the command must agree with the sign-off bench, and ``sweep`` on the
stand-in with one sample missing.
