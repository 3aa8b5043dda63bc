supply_current, attempt 3
=========================

Change
   The plan takes the driver current first when the supply runs over. The driver replica's feed is
   now five PMOS of 0.95 unit width, so each driver stands at 385 uA instead of 404 uA.

Figure reached
   Supply bench at tt, schematic: 1.968 mA, and 1.965 mA after the NMOS steering mirror went to
   1:2.6. Kept, row met at tt.
