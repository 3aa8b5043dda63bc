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
rail one input pair is switched off and its tail current is steered through a 1:3 mirror into
the other pair, which keeps the total gm near constant. Tracking sources in the folded cascode
follow the steered current so that both cascode branches stay balanced.

RESULTS_TABLE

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

CI_TIME
