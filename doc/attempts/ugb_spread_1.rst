ugb_spread, attempt 1
=====================

Change
   Both steering mirrors went from 1:3 to 1:2.6 (thirteen output units instead of fifteen), with
   both tracking sources scaled to 1.8 Ib, to lower the gm peak in each switch transition.

Figure reached
   Loop bench at tt, schematic: 29.5 % (28.4 % before). The p transition peak fell from 72.3 to
   69.4 MHz, but the unity-gain frequency at source common mode 0 fell from 56.3 to 53.6 MHz, where
   the p pair carries less than 4 Ib. Not kept.
