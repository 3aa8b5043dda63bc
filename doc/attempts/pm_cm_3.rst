pm_cm, attempt 3
================

Change
   On top of attempt 2, loop 2's error amplifier got three times its tail current (66 uA) and three
   times its device widths, so loop 2 crosses near 20 MHz on the output pole, where the phase has
   recovered from the VPL pole.

Figure reached
   Loop bench at tt, schematic, the full sweep of source common mode: pm_cm 55.0 degrees (loop 1
   at least 58.4, loop 2 at least 55.0), with the loop 1 slow sinks of the rails attempts in
   place. Twice the current gave 47.1 degrees. Kept, row met at tt.
