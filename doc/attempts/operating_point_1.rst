operating_point, attempt 1
==========================

Rows
   dc_gain, ugb, ugb_spread, pm_diff, pm_cm, switch_loop_gain, settling, noise and trim_step at
   ss_3v0_m40c and ff_3v6_m40c, whose benches are voided when an operating point falls back to
   ngspice's transient one.

Change
   Simulator settings only, as a diagnosis on single operating points of the loop bench deck at
   ff_3v6_m40c: rshunt from 1e9 to 1e12 Ohm, a smaller gmin, more gmin and source steps, and
   itl1=5000. None of these went into a bench.

Figure reached
   No change in the count of points that fall back. No figure at either cold corner.
