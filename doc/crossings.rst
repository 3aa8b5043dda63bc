Range crossings
===============

The four signed-off corners pair slow devices with the low supply and fast devices with the high
supply. The specification's ranges also allow every process (tt, ss, ff, sf, fs) against both
passive corners at both temperature ends and both supply ends, 40 combinations in all. We run the
fourteen below, chosen by the direction in which each row moves, and give the reason for each. They
are named in crossings/corners.toml, and each file in crossings/ includes one configuration of
signoff/ with these corners. They run outside CI:

.. code-block:: sh

   make -j 8 crossings

which runs, for each crossing, ``signoff sim crossings/mintrel.toml function loop noise settle
--corner NAME`` and ``signoff sim crossings/BLOCK.toml BLOCK --corner NAME`` for the four drawn
blocks, one ngspice each, with logs in build/crossings/. The two fast and hot crossings with slow
passives are also kept in CI by signoff/crossing.toml, with the function and loop benches and the
own rows saturation_margin and dc_gain.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 10 9 45

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Passives
     - Why
   * - ss_3v6_m40c
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - slow and cold at the highest supply
   * - ff_3v0_105c
     - ff
     - 3.0 V
     - 105 C
     - bcs
     - fast and hot at the lowest supply
   * - ff_3v6_m40c_rcwcs
     - ff
     - 3.6 V
     - -40 C
     - wcs
     - fast devices cold with slow passives
   * - ss_3v0_105c_rcbcs
     - ss
     - 3.0 V
     - 105 C
     - bcs
     - slow devices hot with fast passives
   * - ff_3v0_105c_rwcs
     - ff
     - 3.0 V
     - 105 C
     - wcs
     - first-stage outputs lowest, bottom stack's rppd drops highest (also in CI)
   * - ff_3v6_105c_rwcs
     - ff
     - 3.6 V
     - 105 C
     - wcs
     - the same at the highest supply (also in CI)
   * - tt_3v0_105c_rwcs
     - tt
     - 3.0 V
     - 105 C
     - wcs
     - typical devices at the same room
   * - fs_3v0_105c_rwcs
     - fs
     - 3.0 V
     - 105 C
     - wcs
     - fast NMOS in the bottom stack and the first-stage level, slow PMOS on top
   * - sf_3v0_105c_rwcs
     - sf
     - 3.0 V
     - 105 C
     - wcs
     - least n-pair gm and most resistor noise
   * - ss_3v0_m40c_rbcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - slow devices cold with fast passives, the bottom stack's least room
   * - sf_3v0_m40c_rbcs
     - sf
     - 3.0 V
     - -40 C
     - bcs
     - slow NMOS cold, the loop 1 sinks and bottom tracking outputs
   * - fs_3v0_m40c_rwcs
     - fs
     - 3.0 V
     - -40 C
     - wcs
     - slow PMOS cold with slow passives, the top stack at the lowest supply
   * - fs_3v6_m40c_rbcs
     - fs
     - 3.6 V
     - -40 C
     - bcs
     - fast NMOS cold with fast passives, least phase margin with the p pair slow
   * - sf_3v6_m40c_rbcs
     - sf
     - 3.6 V
     - -40 C
     - bcs
     - fast PMOS cold with fast passives, least phase margin with the n pair slow

The choice follows the rows:

- Headroom (saturation_margin, and dc_gain with it) is least at 3.0 V. The top stack loses most
  with slow PMOS and cold, and the room between the first-stage outputs and the bottom stack is
  least with fast NMOS, wcs resistors and hot, because the first-stage level is two NMOS VGS and
  the bottom stack's degeneration is rppd. Both ends of that room run with every process but ss at
  105 C, and with ss and sf at -40 C.
- The phase margins are least with fast devices, bcs capacitors and cold, at 3.6 V, so fs and sf
  run there beside the signed-off ff_3v6_m40c.
- Unity-gain frequency, settling and noise are worst with slow devices, wcs passives and hot, so
  sf, fs and tt run there beside the signed-off ss_3v0_105c.
- The unity-gain spread follows the balance of the two pairs' gm, which the skews move most.

We left out the other 26 combinations. tt lies between ss and ff in every row at equal supply,
temperature and passives, so it runs only where the hot crossing's room is decided. The supply
current of the macro comes from IREF and barely moves with VDDA, so gm, bandwidth, noise and
settling at 3.6 V follow the 3.0 V figures of the same process and temperature. Fast devices at
3.0 V and cold, and slow devices at 3.6 V and hot, stand between two crossings that run in each of
the rows above.

Results
-------

Every figure below comes from one ``make -j 8 crossings`` run on commit d0c9519, whose circuits and
benches are those of the later commits up to 98cbdc6, on the extracted
netlists of the four drawn blocks with bias, output_stage, cmfb and feedback as schematics. Gain is
the least over the three source common modes, output_cm and settling the greatest, the loop figures
the least (the spread the greatest) over the sweep of source common mode, and noise the greatest of
the three common modes. A figure in bold misses its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain
     - output_cm (mV)
     - saturation margin (mV)
     - dc_gain (dB)
     - ugb (MHz)
     - ugb spread (%)
     - pm_diff (deg)
     - pm_cm (deg)
     - settling (ns)
     - noise (nV/rtHz)
   * - Limit
     - 1.99 to 2.01
     - 25
     - 100
     - 70
     - 30
     - 25
     - 55
     - 45
     - 200
     - 25
   * - ss_3v6_m40c
     - 1.9999
     - 8.0
     - 149.3
     - 93.1
     - 58.5
     - 18.8
     - 72.1
     - 53.1
     - 62.6
     - 15.9
   * - ff_3v0_105c
     - 1.9995
     - 6.8
     - 119.2
     - 81.5
     - 55.2
     - 17.6
     - 64.2
     - 49.8
     - 55.8
     - 22.3
   * - ff_3v6_m40c_rcwcs
     - 1.9999
     - 8.1
     - 155.0
     - 91.8
     - 63.7
     - 22.0
     - 71.6
     - 52.5
     - 59.7
     - 15.1
   * - ss_3v0_105c_rcbcs
     - 1.9996
     - 6.8
     - 160.9
     - 84.0
     - 50.0
     - 18.9
     - 65.2
     - 49.7
     - 57.6
     - 23.8
   * - ff_3v0_105c_rwcs
     - 1.9991
     - 7.5
     - **40.0**
     - 76.1
     - 44.9
     - 16.7
     - 69.9
     - 55.7
     - 71.4
     - 22.2
   * - ff_3v6_105c_rwcs
     - 1.9992
     - 8.3
     - **27.0**
     - 77.2
     - 45.9
     - 18.1
     - 70.5
     - 55.5
     - 71.0
     - 22.0
   * - tt_3v0_105c_rwcs
     - 1.9994
     - 7.4
     - 108.2
     - 79.5
     - 43.0
     - 16.0
     - 70.3
     - 55.7
     - 74.1
     - 22.9
   * - fs_3v0_105c_rwcs
     - 1.9994
     - 7.6
     - **73.9**
     - 79.9
     - 43.5
     - 16.5
     - 70.5
     - 55.9
     - 74.6
     - 22.5
   * - sf_3v0_105c_rwcs
     - 1.9991
     - 7.2
     - 141.9
     - 76.2
     - 42.1
     - 18.5
     - 70.0
     - 55.6
     - 75.5
     - 23.2
   * - ss_3v0_m40c_rbcs
     - 1.9998
     - 6.5
     - 141.2
     - 91.3
     - 69.1
     - 19.4
     - 64.9
     - 48.1
     - 48.0
     - 16.0
   * - sf_3v0_m40c_rbcs
     - 1.9998
     - 6.3
     - 145.2
     - 90.6
     - 71.0
     - 20.2
     - 64.2
     - 47.8
     - 47.3
     - 15.7
   * - fs_3v0_m40c_rwcs
     - 1.9998
     - 7.4
     - 143.2
     - none
     - none
     - none
     - none
     - none
     - none
     - none
   * - fs_3v6_m40c_rbcs
     - 1.9999
     - 7.6
     - 150.1
     - 92.3
     - 74.9
     - 23.2
     - 65.6
     - 47.1
     - 47.2
     - 15.3
   * - sf_3v6_m40c_rbcs
     - 1.9999
     - 7.2
     - 150.9
     - 92.3
     - 73.7
     - 21.0
     - 65.0
     - 46.5
     - 47.1
     - 15.6

The drawn blocks' own rows at the same crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - input_pairs_gm (mS)
     - current_switch_boost
     - folded_cascode_gm (mS)
     - trim_dac_step (mV)
   * - Limit
     - at least 0.5
     - at least 3.2
     - at least 0.5
     - at most 0.33
   * - ss_3v6_m40c
     - 0.770
     - 3.94
     - 0.772
     - 0.233
   * - ff_3v0_105c
     - 0.607
     - 3.93
     - 0.610
     - 0.274
   * - ff_3v6_m40c_rcwcs
     - 0.814
     - 3.92
     - 0.816
     - 0.236
   * - ss_3v0_105c_rcbcs
     - 0.570
     - 3.90
     - 0.578
     - 0.269
   * - ff_3v0_105c_rwcs
     - 0.606
     - 3.99
     - 0.609
     - 0.274
   * - ff_3v6_105c_rwcs
     - 0.616
     - 3.97
     - 0.618
     - 0.274
   * - tt_3v0_105c_rwcs
     - 0.588
     - 3.97
     - 0.592
     - 0.271
   * - fs_3v0_105c_rwcs
     - 0.590
     - 3.99
     - 0.593
     - 0.272
   * - sf_3v0_105c_rwcs
     - 0.585
     - 3.95
     - 0.591
     - 0.270
   * - ss_3v0_m40c_rbcs
     - 0.756
     - 3.94
     - 0.764
     - 0.233
   * - sf_3v0_m40c_rbcs
     - 0.778
     - 3.93
     - 0.785
     - 0.233
   * - fs_3v0_m40c_rwcs
     - 0.779
     - 3.97
     - 0.783
     - 0.235
   * - fs_3v6_m40c_rbcs
     - 0.796
     - 3.90
     - 0.797
     - 0.235
   * - sf_3v6_m40c_rbcs
     - 0.794
     - 3.90
     - 0.796
     - 0.234

Misses
------

The saturation margin misses at three crossings, all with wcs passives at 105 C and 3.0 or 3.6 V:
40.0 mV at ff_3v0_105c_rwcs and 73.9 mV at fs_3v0_105c_rwcs in the bottom tracking outputs (XMTBP,
XMTBN) at source common mode 0, and 27.0 mV at ff_3v6_105c_rwcs in the NMOS cascodes (XMCNP,
XMCNN) at VDDA/2. With fast NMOS the first-stage outputs that loop 1 holds at the driver replica sit
lowest, and the wcs rppd raises the bottom stack's degeneration drops, so the cascodes and the
tracking outputs share too little room. The NMOS cascode gate now follows the replica level and the
rppd corner (the design note on the cascode gate at the hot crossing), which moved the worst of them
from -101.7 mV, but the room itself must grow in loop 1's replica level or in the drawn bottom
stack. The two crossings of signoff/crossing.toml and this crossings record are on signoff/pending.
dc_gain holds at every crossing, 76.1 dB at the least.

At fs_3v0_m40c_rwcs the loop, noise and settle benches printed no figure ("none" above). Their
operating points failed gmin and source stepping with a singular matrix at the middle node of the
extracted top tracking degeneration resistor (XRTRN, two rppd segments), which carries only the
keep-alive current at mid common mode, and fell back to the transient method, so the fallback check
voided every step. The function bench, which reads a transient, met its rows there. The case is on
signoff/pending with the crossings.
