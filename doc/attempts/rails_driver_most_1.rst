rails_driver_most, attempt 1
============================

Change
   The tracking outputs were calibrated for channel-length modulation, 10.34 diode widths on top
   and 10.4 at the bottom instead of 10, so the tracking currents no longer fall 8 to 9 uA short at
   the rails.

Figure reached
   Operating points at tt, schematic, without mismatch: drivers at 428, 423 and 419 uA at source
   common mode 0, VDDA/2 and VDDA (626 and 275 uA before). The mismatch samples were not run with
   this change alone.
