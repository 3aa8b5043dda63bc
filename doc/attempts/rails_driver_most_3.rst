rails_driver_most, attempt 3
============================

Change
   On top of attempt 1, loop 1 drives two sets of sinks: the one to one fast sinks (32 uA) that set
   its crossing, and three times that behind a 100 kOhm and 4 pF low-pass near 400 kHz. Loop 1 now
   sets all 128 uA of each bottom sink, with four times the gain at DC for the same crossing. The
   fixed bottom sinks and their bias line were removed.

Figure reached
   Rails bench at tt, schematic, 30 mismatch samples at source common mode 0 and VDDA: drivers from
   346 to 443 uA, output common mode within 10.5 mV. With two times the fast sinks in the slow path
   and a 30 uA fixed sink the drivers reached 317 to 506 uA. Kept, rows met at tt.
