saturation_margin at the fast and hot crossing, attempt 2
=========================================================

Rows
   As attempt 1.

Change
   The fixed drop of attempt 1 moved the whole window with the rppd corner. The cascodes need the
   folding nodes a fixed step under the first-stage outputs, and the loop 1 sinks and bottom
   tracking outputs below need them higher when their rppd degeneration grows. So the copy's level
   FIRSTCOPY now feeds a divider of two rppd halves, and the cascode unit XNCN (4 um, 4 uA from the
   PMOS line) sits on its tap FOLDCOPY. The tap is about half of FIRSTCOPY, a ratio of matched
   rppd, plus the unit's current through the halves in parallel, a part that rises with the rppd
   corner. The copy is fed 12 uA, and the branch takes 16 uA.

   A first split of 770 um and 770 um read 35.1 mV at ff_3v0_105c_rwcs and 114.5 mV at ff_3v0_105c,
   with the folding nodes a little high. The split of 780 um over 760 um was then run.

Figure reached
   Function bench through ``signoff sim`` on the extracted core. Signed-off corners: tt 156.6 mV,
   ss_3v0_105c 120.1 mV, ss_3v0_m40c 140.5 mV, ff_3v6_m40c 153.2 mV, each set by the top stack as
   before (the PMOS cascodes at ss_3v0_105c, the top sources elsewhere). Range crossings:
   ff_3v0_105c 123.2 mV (bottom tracking outputs), ss_3v6_m40c 149.3 mV, ff_3v6_m40c_rcwcs 155.0 mV,
   ss_3v0_105c_rcbcs 160.9 mV. Crossing configuration: 44.2 mV at ff_3v0_105c_rwcs and 22.7 mV at
   ff_3v6_105c_rwcs, missed. The branch's 6 uA over the old one was then taken back in attempt 3.
