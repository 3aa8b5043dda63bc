saturation_margin at the fast and hot crossing, attempt 1
=========================================================

Rows
   saturation_margin (own row, at least 100 mV) and dc_gain (at least 70 dB) of the crossing
   configuration, fast devices with wcs passives at 105 C. Before this attempt the function bench
   read -67.7 mV at ff_3v0_105c_rwcs and -101.7 mV at ff_3v6_105c_rwcs, both in the NMOS cascodes
   XMCNP and XMCNN, because VCN was one rppd drop at a fixed current plus a diode VGS and rose with
   the rppd corner while loop 1 held the first-stage outputs.

Change
   VCN comes from a cascode unit XNCN (5 um, 5 uA) hung under a copy of loop 1's replica level, one
   follower and one driver at the replica's current densities. The copy's follower has a 270 um
   rppd between its gate and its drain, and a fixed 5 uA from the PMOS line drops 0.35 V across it.
   The unit's source sits on that drain, so the drop sets the cascodes' drain-source voltage. The
   diode at four times the cascodes' current density is gone. The branch takes 10 uA, as before.

Figure reached
   Function bench through ``signoff sim`` on the extracted core (bias, output_stage, cmfb and
   feedback as schematics). The cascodes now keep 187 to 218 mV at the crossing, but the folding
   nodes sit too low for the bottom stack there: -92.0 mV at ff_3v0_105c_rwcs and -110.7 mV at
   ff_3v6_105c_rwcs, in the bottom tracking outputs XMTBP and XMTBN at source common mode 0. The
   drop is still a fixed current times an rppd, so the folding nodes fall at wcs, where the bottom
   stack's own rppd drops rise. The signed-off corners held (tt 156.6 mV, ss_3v0_105c 120.1 mV,
   ss_3v0_m40c 140.5 mV, ff_3v6_m40c 153.2 mV), and ff_3v6_m40c_rcwcs missed with 78.5 mV in the
   bottom tracking outputs. Not kept.
