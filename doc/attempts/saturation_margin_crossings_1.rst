saturation_margin at the range crossings, attempt 1
===================================================

Rows
   saturation_margin (own row, at least 100 mV) at the range crossings of doc/crossings.rst, where
   it read 91.0 mV at ff_3v6_m40c_rcwcs (NMOS cascodes XMCNP and XMCNN), 99.7 mV at ff_3v0_105c and
   98.8 mV at ss_3v0_105c_rcbcs (bottom tracking outputs XMTBP and XMTBN at source common mode 0).

Change
   The NMOS cascode gate diode XNCN in bias is drawn 2.5 um by 0.5 um in place of 10 um by 0.5 um
   with two fingers, so it runs at four times the cascodes' current density, and its rppd XRCN is
   415 um long in place of 443 um. VCN then rises about 50 mV more than the cascodes' VGS from -40
   to 105 C. The sizes were chosen with an operating point of the bias block alone at the four
   signed-off corners and the four crossings, holding the new VCN against the window that the
   previous run's margins left at each of them.

Figure reached
   ``make crossings`` on the extracted core: 149.3 mV at ss_3v6_m40c (top sources, unchanged),
   117.1 mV at ff_3v0_105c, 131.4 mV at ff_3v6_m40c_rcwcs and 119.8 mV at ss_3v0_105c_rcbcs. Met
   at every crossing. The signed-off corners are in the README's results.
