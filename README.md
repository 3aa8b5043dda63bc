# Mintrel

Mintrel is a production-trimmed, fully differential ADC driver for the analog domain of a
microcontroller on IHP SG13G2. It is a hard macro on the 3.3 V sg13_hv devices, for VDDA from
3.0 to 3.6 V and -40 to 105 C. It amplifies a differential source by 2 with rppd feedback
resistors, drives a 2 pF cap_cmim sampling capacitor on each output, and accepts a source common
mode anywhere from VSSA to VDDA. Its offset is trimmed in production by a 6-bit sign-magnitude
current DAC.

Every block is hand-written SPICE on the kit's devices. The four blocks that set matching and
most of the parasitics (input_pairs, current_switch, folded_cascode, trim_dac) are drawn from the
kit's PCells by one gdstk script, and the macro's benches run on their extracted netlists. Bias,
output_stage, cmfb and feedback are simulated as schematics with estimated wire loads.

doc/datasheet.rst is the macro's datasheet, with its figures over the four corners and its
curves. doc/model.rst describes the behavioural model and doc/trim.rst the production trim.

## Block diagram

```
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
```

The summing node on the INP side is fed back from OUTN, so OUTP-OUTN = 2 (INP-INN). Near either
rail one input pair is switched off and its tail current is steered into the other pair, through
a 1:3 PMOS mirror near VSSA and a 1:3 NMOS mirror near VDDA, which keeps the total gm near
constant. A cross lockout unit in each steering mirror lets one conducting switch hold the other
off, so the switch loop has one operating state. Tracking sources in the folded cascode follow the
steered current so that both cascode branches stay balanced. Loop 1 of the common-mode feedback
holds the first-stage outputs at a replica of follower and driver, so each driver keeps about
390 uA, and loop 2 sets the outputs at VDDA/2 through the output loads.

## Results

The limits are the specification's. "Extracted" means the four drawn blocks as netlists that
Magic extracted with wiring capacitance, and bias, output_stage, cmfb and feedback as schematics.
"Schematic" means every block as its schematic. The runs are:

| Run | Command | View |
|---|---|---|
| C6 | `.ci/run` on a clean clone of commit 98cbdc6 with an empty HOME, which runs `signoff run` on every configuration in signoff/ | extracted |
| S3 | `make schematic` on commit 98cbdc6 (function, loop, sweep, settle, noise and supply at tt, through `signoff sim --schematic`) | schematic |
| X1 | `make -j 8 crossings` on commit d0c9519, whose circuits and benches are those of 98cbdc6 | extracted |

Every row of the specification holds at every corner it names on the extracted core, and the
macro's sign-off and every drawn block's end in SIGNOFF PASS (run C6). The crossing configuration
ends in SIGNOFF OPEN on its saturation margin. signoff/pending holds that row after three recorded
attempts, the misses of the crossings record X1, the tool row on LU.b described under Drawn core,
and the parts of release 2 not built yet.

| Row | Limit | tt | ss_3v0_105c | ss_3v0_m40c | ff_3v6_m40c |
|---|---|---|---|---|---|
| function_typical, function (gain) | 1.99 to 2.01 | 1.9998 | 1.9994 | 1.9998 | 1.9999 |
| output_cm | 25 mV | 7.2 mV | 7.4 mV | 7.1 mV | 7.4 mV |
| startup | 20 us | 13.9 us | 14.1 us | 13.9 us | 13.7 us |
| dc_gain | 70 dB | 88.9 dB | 80.6 dB | 90.8 dB | 91.9 dB |
| ugb | 30 MHz | 57.5 MHz | 41.0 MHz | 56.5 MHz | 78.4 MHz |
| ugb_spread | 25 % | 17.8 % | 17.5 % | 18.1 % | 22.5 % |
| pm_diff | 55 deg | 68.2 deg | 70.6 deg | 71.2 deg | 65.0 deg |
| pm_cm | 45 deg | 51.8 deg | 55.9 deg | 54.2 deg | 46.9 deg |
| settling | 200 ns | 58.0 ns | 77.2 ns | 62.7 ns | 46.5 ns |
| thd (tt only) | -66 dB | -116.6 dB | | | |
| noise | 25 nV/rtHz | 18.7 | 23.5 | 16.0 | 15.0 |
| supply_current (tt only) | 2 mA | 1.960 mA | | | |
| trim_step | 0.4 mV | 0.244 mV | 0.308 mV | 0.204 mV | 0.194 mV |
| offset_trimmed (30 samples, tt) | 0.6 mV | 0.114 mV | | | |
| offset_trimmed_temp (30 samples, tt) | 2 mV | 0.269 mV | | | |
| offset_drift (stretch, 30 samples, tt) | 5 uV/C | 3.00 uV/C | | | |
| model_offset (30 samples, tt) | 0.3 mV | 0.035 mV (model against extracted) | | | |
| model_thd (stretch, tt) | -80 dB | -122.7 dB (model) | | | |
| offset_trimmed_rails (own row, 30 samples, tt) | 1.5 mV | 1.41 mV | | | |
| model_offset_rails (own stretch row, 30 samples, tt) | 0.3 mV | 0.041 mV (model against extracted) | | | |
| transition_pulse (own row) | 1 mV | 0 mV | 0 mV | 0 mV | 0 mV |
| saturation_margin (own row) | at least 100 mV | 156.6 mV | 119.9 mV | 140.5 mV | 153.2 mV |
| switch_loop_gain (own row) | 0.5 | 2.3e-8 | 0.0027 | 0.00054 | 4.1e-18 |
| offset_untrimmed_range (own row, 30 samples, tt) | 5.8 mV, 3 sigma | -1.68 to 1.86 mV | | | |
| rails_output_cm (own row, 30 samples, tt) | 25 mV | 11.9 mV | | | |
| rails_driver_least, rails_driver_most (own rows) | 300 to 500 uA | 335 to 453 uA | | | |

The common-mode rejection from the trim bench's two rail readings, 20 log10(VDDA / |offset at
VDDA - offset at 0|) input-referred, has a median of 70.4 dB and a least of 62.7 dB over the 30
samples (C6). It is printed as cmrr_db and bound by no row.

The crossing configuration (signoff/crossing.toml) runs the function and loop benches at fast
devices with wcs passives and 105 C, at 3.0 and 3.6 V (C6):

| Row | Limit | ff_3v0_105c_rwcs | ff_3v6_105c_rwcs |
|---|---|---|---|
| saturation_margin (own row) | at least 100 mV | 40.0 mV, missed | 27.0 mV, missed |
| dc_gain (own row) | at least 70 dB | 76.1 dB | 77.2 dB |

The main figures at tt on the schematic (S3) against the extracted core (C6):

| Figure | Schematic | Extracted |
|---|---|---|
| gain | 1.9998 | 1.9998 |
| output_cm | 7.2 mV | 7.2 mV |
| saturation margin | 156.5 mV | 156.6 mV |
| settling | 57.3 ns | 58.0 ns |
| noise | 18.8 nV/rtHz | 18.7 nV/rtHz |
| supply current | 1.958 mA | 1.960 mA |
| dc_gain, ugb, ugb_spread | 88.9 dB, 57.8 MHz, 18.1 % | 88.9 dB, 57.5 MHz, 17.8 % |
| pm_diff, pm_cm | 69.0 deg, 55.2 deg | 68.2 deg, 51.8 deg |

## Drawn core

layout/draw.py places the kit's PCells for the four blocks and writes build/layout/NAME.gds
(`make layout`). Each block has its own sign-off configuration, which runs the kit's DRC deck,
LVS with Magic and Netgen, extraction with capacitance, and an own row from a block bench that
loads the block with its next stage. The figures below are from C6.

| Block | Matching | Area | Wiring | Own row | Worst figure |
|---|---|---|---|---|---|
| input_pairs | common-centroid quads with dummies, a tie in each p-pair row | 11 686 um2 | 507 fF | input_pairs_gm at least 0.5 mS | 0.569 mS at ss_3v0_105c |
| current_switch | mirror units interdigitated around their diodes, lockout units among them | 19 394 um2 | 671 fF | current_switch_boost at least 3.2 | 3.89 at ff_3v6_m40c |
| folded_cascode | source pairs and their degeneration in common centroid | 63 519 um2 | 3 269 fF | folded_cascode_gm at least 0.5 mS | 0.576 mS at ss_3v0_105c |
| trim_dac | unit array in common centroid about the LSB unit, dummy ring | 8 213 um2 | 675 fF | trim_dac_step at most 0.33 mV | 0.269 mV at ss_3v0_105c |

DRC has zero errors and LVS matches for every block. doc/layout_NAME.png shows each block, made
by layout/picture.py (`make pictures`).

Three planted faults in tests/faults/ are patches that the sign-off applies to a copy of the
project, each with the check that must catch it:

| Patch | Slip | Caught by |
|---|---|---|
| feedback_three_units.patch | the OUTN-side feedback resistor wired from three 1 kOhm units instead of four | function_typical (mintrel) |
| dac_unit_wrong_group.patch | the DAC's LSB unit drawn on the GROUP2 line, in the layout only | LVS (trim_dac) |
| dac_lsb_in_group2.patch | the DAC's LSB unit tied to GROUP2 in both schematic and layout, so LVS matches | trim_step (mintrel) |

C6 caught all three. The third also moves a figure of the behavioural model. On a patched copy of
commit 98cbdc6 at tt without mismatch, the model bench's trim step went from 0.244 to 0.733 mV
(`signoff sim signoff/mintrel.toml model --corner tt --samples 0`), and the DAC bench's from 0.244
to 0.733 mV (`signoff sim signoff/mintrel.toml dac --corner tt`).

The specification asks for an own script that measures LU.b and the wide-metal spacing rules. The
sign-off's DRC runs the kit's deck, which holds LU.b and the Metal1 to TopMetal2 wide-spacing
rules, and the project writes no copy of a check that the sign-off makes. One exception stands on
signoff/pending with a reason that starts with "tool:": the kit's LU.b passes an N+ area when any
part of it lies within 20 um of a substrate tie, so layout/draw.py also checks every part of each
N+ area and stops the drawing if one lies farther.

Fourteen range crossings beyond the sign-off corners (every process against both passive corners
where a row is decided, doc/crossings.rst gives the choice and what was left out) run outside CI
with `make -j 8 crossings`, which runs the function, loop, noise and settle benches and each drawn
block's bench at each (run X1). Every figure is met there except the saturation margin at three
crossings with wcs passives at 105 C (40.0, 27.0 and 73.9 mV), and at fs_3v0_m40c_rwcs the loop,
noise and settle benches print no figure because their operating points fall back. Both are on
signoff/pending. The two fast crossings also run in CI through signoff/crossing.toml.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | Signal inputs, the far ends of the 2 kOhm input resistors. Source common mode 0 to VDDA. |
| OUTP, OUTN | output | Outputs at VDDA/2 common mode, each for 2 pF plus the feedback network. |
| IREF | input | 10 uA reference current sunk by the macro, pin near 0.8 V. |
| TRIM5 | input | Trim sign, static CMOS level. 0 raises OUTP-OUTN. |
| TRIM4..TRIM0 | input | Trim magnitude, static CMOS level, TRIM0 the LSB. |
| VDDA, VSSA | supply | 3.0 to 3.6 V, and ground. |

## Files

| Path | Content |
|---|---|
| spice/ | one subcircuit a block, and mintrel.spice, the top subcircuit |
| benches/ | plain ngspice decks, one a bench; block_NAME.sp is a drawn block's own bench, and sense.spice holds the replicas through which benches read devices of the drawn blocks |
| layout/ | draw.py, the gdstk script that draws the four blocks, pcells.py, which runs the kit's PCells in KLayout, and picture.py, which makes the PNGs in doc/ |
| mintrel/gmid.py | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos (tt, ss, ff at -40, 27, 105 C) |
| mintrel/trim.py | the trim search and the sign-off's trim bench (`python3 -m mintrel.trim`), which also reads the trimmed offset at both rails |
| mintrel/trim_command.py, mintrel/trim_readings.py | the production trim command (`python3 -m mintrel.trim_command`: readings from a tester file or from ngspice, at VDDA/2 or a given source common mode, a report per part and an exit status per lot, and the sweep over source common mode), and its reader of the tester file format |
| mintrel/kit.py | the kit paths and the ngspice start-up file that loads its OSDI models, shared by the scripts that run ngspice |
| mintrel/fallback.py | the post step of every bench, which refuses a run with a fallback operating point |
| mintrel/model.py | the behavioural model's equations (offset from each matched group's deviations, trim step, closed-loop gain, noise, distortion) |
| mintrel/model_bench.py, mintrel/model_netlist.py, mintrel/model_command.py | the model bench, which fits the model's sensitivities once per corner from the nominal macro and single devices and applies them to each sample's drawn deviations, its reader of the netlist's matched groups, and its command (`python3 -m mintrel.model_command`) |
| mintrel/model_records.py | the model's records outside CI (`make model-records`) |
| signoff/ | the sign-off configurations of the macro, of each drawn block and of the fast and hot crossing, the locked limits and the pending list |
| crossings/ | the fourteen range crossings and their configurations, run outside CI |
| tests/ | pytest cases, and tests/faults/ with the planted faults |
| doc/ | the datasheet with its plots (doc/plots.py draws them from a run folder), the design review table, design notes, recorded attempts, the crossings note, the model note, the production trim note and the layout pictures |

## Running

The main job and the tests:

```
bash .ci/run
python3 -m pytest -q tests
```

.ci/run is what CI runs. It installs what it needs, builds the gm/ID tables and the layout, runs the
tests and then `signoff run` on every configuration in signoff/, and prints signoff/pending. The
second command runs the tests alone once the first has installed pytest, numpy and gdstk.

Production trim is `python3 -m mintrel.trim_command readings FILE` on a tester's readings, or
`python3 -m mintrel.trim_command simulate --corner tt --seed N` on simulated parts, both at VDDA/2
unless `--common-mode V` names another source common mode. doc/trim.rst gives the procedure, the
file format and the exit statuses.

Every bench at the typical corner, with a results table in each run's spec/table.md, is
`make typical`. `make schematic` runs the main benches on the schematics alone, `make -j 8
crossings` the range crossings, `make model-records` the model's records of doc/model.rst,
`make offset-common-mode` the trimmed offset of 30 samples at nine source common modes, and
`make pictures` redraws the layout pictures. `make plots RUN=FOLDER` redraws the datasheet's plots from a sign-off
run folder (build/signoff/mintrel after `signoff run`) and needs matplotlib.

The project needs ngspice, KLayout with Python, the IHP SG13G2 kit under $PDK_ROOT, gdstk from PyPI,
and `signoff`, the sign-off tool installed on the machine (`signoff help`). Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists every part not built yet. .ci/run installs pytest, numpy and
gdstk from PyPI, draws the layout, runs the tests and every configuration in signoff/, and prints
signoff/pending.

A whole CI run (C6) on a clean clone with an empty HOME took 27 min 38 s of wall time on this
machine with 8 cores, 26 min 26 s of it in the tests and sign-off runs. The drawn blocks and the
crossing configuration run side by side first (about 11 minutes, set by the crossing's loop bench),
and then the macro's configuration on every core. No operating point fell back at any sign-off
corner. GNU time around the whole of .ci/run gave a peak resident memory of 440 MB for its largest
process. The trim bench's levels transients take 200 ns steps, which cut a trim sample from about
130 to 88 s once each sample also reads the two rails, and the model bench's samples take about
9 s each after one fit of about 45 s a corner.
