rails_driver_most, attempt 2
============================

Change
   On top of attempt 1, three times the loop 1 sink current on one to one mirrors. The fixed part
   of the bottom sinks fell from 91 to 30 uA to keep the total.

Figure reached
   Loop bench steps at tt, schematic: loop 1 and loop 2 margins fell to 28 and 27 degrees at
   VDDA/2 and to 24 and 22 degrees at 2.3 V, since loop 1 crossed three times higher. The rails
   bench was not run. Not kept.
