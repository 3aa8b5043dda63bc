ugb_spread, attempt 2
=====================

Change
   Only the NMOS steering mirror, which feeds the n tail in the p transition, went to 1:2.6, with
   the top tracking source at 9.31 diode widths. The PMOS mirror stays at 1:3.

Figure reached
   Loop bench at tt, schematic: 24.4 %, from 55.7 MHz at source common mode VDDA to 69.3 MHz at
   2.5 V. Kept, row met at tt with little margin.
