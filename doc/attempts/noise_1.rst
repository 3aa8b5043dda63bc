noise, attempt 1
================

Change
   The loop 1 sinks in the bottom stack took 0.66 V of rppd degeneration instead of 0.3 V, with
   the top stack at 0.6 V.

Figure reached
   Noise bench, schematic, ss_3v0_105c: 25.8 nV/rtHz at source common mode 0, where the p pair alone
   carries 4 Ib. The bottom tracking outputs' flicker noise set a third of it (7.2 nV/rtHz each,
   input-referred). Not met.
