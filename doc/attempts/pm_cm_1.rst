pm_cm, attempt 1
================

Change
   The capacitor on VPL, loop 2's error amplifier output, was doubled in each dimension (26 um to
   52 um square), to slow loop 2 below loop 1.

Figure reached
   Loop bench steps at source common mode 0 and VDDA/2, tt, schematic: both loops crossed lower
   (3.6 to 3.8 MHz instead of 5.8 to 6.7 MHz) and their margins fell to 19 to 25 degrees from 23 to
   30 degrees. Loop 1's crossing followed loop 2's, because a slower loop 2 leaves more Miller gain
   on the first-stage outputs. Not kept.
