saturation_margin, attempt 2
============================

Change
   Top degeneration lowered to 0.55 V and the top tracking outputs' to 0.5 V, so that both sit at the
   same source level, with the top-stack replica unchanged.

Figure reached
   Function bench, schematic: 136 mV at tt, 108 mV at ff_3v6_m40c, 94 mV at ss_3v0_105c, where the
   NMOS cascode now set the least margin at VDDA/2. Not met.
