supply_current, attempt 2
=========================

Change
   The tracking calibration and loop 1 slow sinks of the rails attempts, and the removal of the
   fixed bottom sinks' bias line (11 uA). The drivers stand near 404 uA at every source common
   mode instead of 626 uA at source common mode 0.

Figure reached
   Supply bench at tt, schematic: 2.012 mA at source common mode 0, against 2 mA. Not met.
