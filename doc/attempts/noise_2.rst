noise, attempt 2
================

Change
   Bottom tracking outputs and their diode at four times the area at the same W/L (116.4 um by 1 um).

Figure reached
   Noise bench, schematic, ss_3v0_105c: 24.3 nV/rtHz at source common mode 0 and 24.0 at VDDA
   (20.8 at tt). At VDDA/2 the noise analysis found the latched switch state and the bench voided,
   so the corner was not closed by this attempt. Kept.
