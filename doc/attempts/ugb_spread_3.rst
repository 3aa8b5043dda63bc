ugb_spread, attempt 3
=====================

Change
   Both steering mirrors back at 1:3, as the specification names them, with the cross lockout. The
   p pair went from 130u/3u to 140u/2.85u, so gm_p sits 8 to 13 % above gm_n at mid range and the
   rails balance the n pair's steeper gm rise (2.2 times at 4 Ib against 2.05), and the PMOS unit
   line in bias was brought down from 9 to 12 % high to within about 1 % of Ib.

Figure reached
   Loop bench, schematic: 19.6 % at tt (58.9 to 70.5 MHz) and 16.5 % at ss_3v0_105c (42.4 to 49.3
   MHz), against 28.3 % at tt with 1:3 mirrors and the first-cut pairs. Both runs printed their
   figures but were voided because one operating point fell back (the first point of the up sweep
   at tt), so the row is not yet measured. Kept.
