supply_current, attempt 1
=========================

Change
   The bias reference diode was moved from a VDS of 0.19 V to 0.6 V (cascode gate from a unit diode
   over 65 kOhm), so the NMOS mirror lines no longer run 12 percent above IREF.

Figure reached
   Supply bench at tt, schematic: 1.56 mA at source common mode VDDA/2 (1.63 mA before) and
   2.37 mA at source common mode 0, against 2 mA. The row stays unmet at source common mode 0,
   where the drivers carry 600 uA instead of 400 uA and the 1:3 mirror and the bottom tracking
   sources add their 570 uA.
