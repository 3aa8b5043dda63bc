pm_cm, attempt 2
================

Change
   The VPL capacitor was removed, and the bypass capacitors across loop 2's two 60 kOhm sense
   resistors were raised from 8 um to 30 um square, which puts their zero near 2 MHz.

Figure reached
   Loop bench steps at source common mode 0 and VDDA/2, tt, schematic: loop 1 at 50 to 52 degrees,
   loop 2 at 44.0 to 44.7 degrees. Larger bypass capacitors (40 and 50 um square) gave no more than
   45.2 degrees. Kept as the base of attempt 3.
