saturation_margin, attempt 3
============================

Change
   NMOS cascodes doubled in width (60 um, twelve fingers) with their bias diode, on top of attempt 2,
   and the cross lockout in current_switch merged.

Figure reached
   Function bench, schematic: 135 mV at tt, 116 mV at ss_3v0_105c, 132 mV at ss_3v0_m40c and 108 mV
   at ff_3v6_m40c. Met at every corner.
