function, attempt 1
===================

Change
   The folded-cascode stack was re-split for 3.0 V. The top degeneration went from 0.9 V to 0.6 V,
   the PMOS cascode gate now comes from a replica of the top stack instead of a fixed 1.15 V below
   VDDA, the PMOS cascodes doubled in width, the followers went from 20 um to 80 um so that the
   first-stage outputs sit lower, and the loop 1 sinks took 0.66 V of degeneration instead of 0.3 V.

Figure reached
   Function bench, schematic: 1.9986 at ss_3v0_105c (1.939 before), 1.9998 at tt, ss_3v0_m40c and
   ff_3v6_m40c. At ss_3v0_m40c the figure came from a latched switch state, which the bench did not
   yet refuse, so that corner was not closed by this attempt. Kept.
