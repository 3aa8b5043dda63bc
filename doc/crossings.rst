Range crossings
===============

The four signed-off corners pair slow devices with low supply and fast devices with high supply.
The specification's ranges also allow the crossings below, so we run each configuration's
shortest bench once at each of them. The crossings are named in crossings/corners.toml, and each
file in crossings/ includes one configuration of signoff/ with these corners. They run outside CI:

.. code-block:: sh

   make crossings

which runs, for each crossing, ``signoff sim crossings/mintrel.toml function --corner NAME`` and
``signoff sim crossings/BLOCK.toml BLOCK --corner NAME`` for the four drawn blocks, with logs in
build/crossings/.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Resistors and capacitors
   * - ss_3v6_m40c
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - ff_3v0_105c
     - ff
     - 3.0 V
     - 105 C
     - bcs
   * - ff_3v6_m40c_rcwcs
     - ff
     - 3.6 V
     - -40 C
     - wcs
   * - ss_3v0_105c_rcbcs
     - ss
     - 3.0 V
     - 105 C
     - bcs

Results
-------

Every figure below comes from one ``make crossings`` run on the current design. The macro's
function bench runs on the extracted netlists of the four drawn blocks with bias, output_stage,
cmfb and feedback as schematics, and each block bench runs on its block's extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_3v6_m40c
     - ff_3v0_105c
     - ff_3v6_m40c_rcwcs
     - ss_3v0_105c_rcbcs
   * - function (gain)
     - 1.99 to 2.01
     - 1.99988
     - 1.99951
     - 1.99982
     - 1.99960
   * - output_cm
     - 25 mV
     - 7.9 mV
     - 6.8 mV
     - 8.0 mV
     - 6.9 mV
   * - saturation_margin (own row)
     - at least 100 mV
     - 149.3 mV
     - 99.7 mV, missed
     - 91.0 mV, missed
     - 98.8 mV, missed
   * - input_pairs_gm (own row)
     - at least 0.5 mS
     - 0.770 mS
     - 0.607 mS
     - 0.814 mS
     - 0.570 mS
   * - current_switch_boost (own row)
     - at least 3.2
     - 3.94
     - 3.93
     - 3.92
     - 3.90
   * - folded_cascode_gm (own row)
     - at least 0.5 mS
     - 0.772 mS
     - 0.610 mS
     - 0.816 mS
     - 0.578 mS
   * - trim_dac_step (own row)
     - at most 0.33 mV
     - 0.233 mV
     - 0.274 mV
     - 0.236 mV
     - 0.269 mV

Misses
------

The saturation margin is the only row missed at the crossings, and the circuit still amplifies
there with its gain and output common mode met. Two devices set it:

- At ff_3v6_m40c_rcwcs the NMOS cascodes (XMCNP, XMCNN) keep 91.0 mV at the middle common mode
  and 100.7 mV at source common mode 0, while the loop-1 sinks below them keep 355 mV. Slow
  resistors raise the drop of the sink degeneration and the cascode gate replica (XRCN in bias)
  by the same share, but the first-stage outputs above the cascodes are held by loop 1 at a
  follower and driver replica, which fast cold devices put low (1.49 V at 3.6 V).
- At ff_3v0_105c and ss_3v0_105c_rcbcs the bottom tracking outputs (XMTBP, XMTBN) keep 99.7 and
  98.8 mV at source common mode 0, where they carry their largest current.

Both misses are listed on signoff/pending under the key crossings. A plain shift of the NMOS
cascode gate would trade one against the other, because the cascodes want it lower at the cold
crossing and the tracking outputs want it higher at the hot ones. The mend needs a gate replica
with a steeper temperature slope, which is not tried yet.
