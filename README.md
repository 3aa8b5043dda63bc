# Mintrel

Mintrel is a production-trimmed, fully differential ADC driver for the analog domain of a
microcontroller on IHP SG13G2. It is a hard macro on the 3.3 V sg13_hv devices, for VDDA from
3.0 to 3.6 V and -40 to 105 C. It amplifies a differential source by 2 with rppd feedback
resistors, drives a 2 pF cap_cmim sampling capacitor on each output, and accepts a source common
mode anywhere from VSSA to VDDA. Its offset is trimmed in production by a 6-bit sign-magnitude
current DAC.

This is the first cut: every block is hand-written SPICE on the kit's devices, simulated as a
schematic with estimated wire loads. Nothing is drawn yet.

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
a 1:3 PMOS mirror near VSSA and a 1:2.6 NMOS mirror near VDDA, which keeps the total gm near
constant. Tracking sources in the folded cascode follow the steered current so that both cascode
branches stay balanced. Loop 1 of the common-mode feedback holds the first-stage outputs at a
replica of follower and driver, so each driver keeps 385 uA, and loop 2 sets the outputs at
VDDA/2 through the output loads.

## Results

Every figure below is from the schematic with estimated wire loads, made by the sign-off run that
CI makes (`signoff run signoff/mintrel.toml` in a clean clone). The limits are the
specification's. Rows missed at a corner are on signoff/pending; the corners are not worked yet.

| Row | Limit | tt | ss_3v0_105c | ss_3v0_m40c | ff_3v6_m40c |
|---|---|---|---|---|---|
| function_typical, function (gain) | 1.99 to 2.01 | 1.9996 | 1.939, missed | 1.953, missed | 1.9996 |
| output_cm | 25 mV | 7.1 mV | 7.2 mV | 2.0 mV | 7.3 mV |
| startup | 20 us | 13.5 us | 13.6 us | no figure (latched) | 13.3 us |
| dc_gain | 70 dB | 82.9 dB | no figure | no figure | no figure |
| ugb | 30 MHz | 55.7 MHz | no figure | no figure | no figure |
| ugb_spread | 25 % | 24.4 % | no figure | no figure | no figure |
| pm_diff | 55 deg | 71.4 deg | no figure | no figure | no figure |
| pm_cm | 45 deg | 55.8 deg | no figure | no figure | no figure |
| settling | 200 ns | 65.2 ns | 88.1 ns | no figure | no figure |
| thd (tt only) | -66 dB | -100.1 dB | | | |
| noise | 25 nV/rtHz | 20.8 | 26.1, missed | no figure | no figure |
| supply_current (tt only) | 2 mA | 1.965 mA | | | |
| trim_step | 0.4 mV | 0.245 mV | 0.307 mV | no figure | no figure |
| offset_trimmed (30 samples, tt) | 0.6 mV | 0.119 mV | | | |
| offset_trimmed_temp (30 samples, tt) | 2 mV | 0.463 mV | | | |
| offset_drift (stretch, 30 samples, tt) | 5 uV/C | 4.76 uV/C | | | |
| model_offset, model_thd | 0.3 mV, -80 dB | model not built | | | |
| transition_pulse (own row) | 1 mV | 0 mV | 0 mV | 0.001 mV | 0 mV |
| rails_output_cm (own row, 30 samples, tt) | 25 mV | 11.6 mV | | | |
| rails_driver_least, rails_driver_most (own rows) | 300 to 500 uA | 320 to 444 uA | | | |

"No figure" means the bench met an operating point that only ngspice's transient fallback found,
or a wrong final state. At ss_3v0_m40c source common mode 0 latches the switch loop (9 x y near
8) with both outputs at 0.03 V, and at ss_3v0_105c the open-loop gain falls to 40 to 59 dB.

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
| benches/ | plain ngspice decks, one a bench; block_trim_dac.sp is the DAC's own block bench |
| mintrel/gmid.py | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos (tt, ss, ff at -40, 27, 105 C) |
| mintrel/trim.py | the production trim search and the trim bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, design notes and recorded attempts |

## Running

Main job, every bench at the typical corner with a results table in each run's spec/table.md:

```
make gmid
make typical
```

Tests, which is what CI runs:

```
python3 -m pytest -q tests
signoff run signoff/mintrel.toml
```

The project needs ngspice, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off tool
installed on the machine (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists
every part not built yet. .ci/run installs pytest and numpy from PyPI, builds the gm/ID tables,
runs both commands and prints signoff/pending.

A whole CI run in a clean clone with an empty HOME took 559 s (about 9 min) of wall time on this
machine, 557 s of it in the two test commands.
