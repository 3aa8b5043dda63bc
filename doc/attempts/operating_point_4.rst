operating_point, attempt 4
==========================

Rows
   As attempt 1.

Change
   The benches' nodesets were fixed tt levels at 3.3 V, with the first-stage outputs at VDDA/2
   where they sit at 1.5 to 1.8 V. Each bench now runs a levels transient (a power-up from zero
   with uic and a slow ramp of the source common mode) and sets every nodeset from it at each
   common mode it visits, and the trim script does so at each temperature.

Figure reached
   No operating point fell back in single runs of ``signoff sim`` on the extracted core: loop at
   ss_3v0_m40c (dc_gain 92.1 dB, ugb 57.3 MHz, ugb_spread 18.2 %, pm_diff 73.4 deg, pm_cm 53.9
   deg) and ff_3v6_m40c (91.7 dB, 79.6 MHz, 23.1 %, 67.3 deg, 46.8 deg), sweep at tt and
   ff_3v6_m40c, noise at ss_3v0_m40c (16.3 nV/rtHz) and ff_3v6_m40c (15.4), settle at ff_3v6_m40c
   (46.3 ns) and the DAC at ss_3v0_m40c (0.204 mV). Kept.
