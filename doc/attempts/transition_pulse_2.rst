transition_pulse, attempt 2
===========================

Change
   The tracking diodes keep their first sizes. The gates of the fifteen output units of each 1:3
   mirror are fed through 100 kOhm of rppd, so the extra tail current of a transition reaches the
   folding nodes with about the same lag as the tracking current that cancels it.

Figure reached
   Transition bench at tt, schematic: 0 mV of output common-mode swing 10 to 20 us after the pulse
   at both transition levels (0.92 V and 2.41 V). The common-mode loops' phase margin at 2.41 V rose
   from about 9 and 6 degrees (attempt 1) to 20 and 13 degrees, still under the 45 degrees of
   pm_cm. Kept.
