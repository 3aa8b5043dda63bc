saturation_margin, attempt 1
============================

Change
   The stack of function attempt 1, with the top-stack replica's XPCT at 2.6 um (one eighth of the top
   source unit's W/L).

Figure reached
   Function bench, schematic: 98 mV at tt (top tracking output at source common mode VDDA), 63 mV at
   ss_3v0_105c (PMOS cascode at VDDA/2), 71 mV at ff_3v6_m40c (top tracking output). The top
   tracking outputs had 0.1 V less margin than the top sources, because they carried 2 Ib over the
   same 0.6 V of degeneration. Not met.
