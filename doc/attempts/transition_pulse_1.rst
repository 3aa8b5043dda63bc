transition_pulse, attempt 1
===========================

Change
   The tracking diodes and their outputs were made five times smaller (top diode w=4.8u, outputs
   w=48u, bottom diode w=1.2u, outputs w=12u, all l=0.5u), so the diode nodes charge about five
   times faster.

Figure reached
   Transition bench at tt, schematic: the outputs no longer oscillate at rest at source common mode
   2.2 to 2.8 V, but the 100 mV pulse at 2.41 V starts an oscillation that is still 1325 mV peak to
   peak 10 to 20 us later. The small outputs also lose 7 percent of their ratio at the rails, so at
   source common mode VDDA the drivers starve (100 uA) and the output common mode rises to 2.68 V.
   Not kept.
