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
     - 1.99985
     - 1.99963
   * - output_cm
     - 25 mV
     - 7.9 mV
     - 6.8 mV
     - 8.0 mV
     - 6.8 mV
   * - saturation_margin (own row)
     - at least 100 mV
     - 149.3 mV
     - 117.1 mV
     - 131.4 mV
     - 119.8 mV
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

The least saturation margin
---------------------------

Every row is met at every crossing. The saturation margin sits closest to its row. At ff_3v0_105c
the bottom tracking outputs (XMTBP, XMTBN) set it at source common mode 0 (117.1 mV), with the
NMOS cascodes (XMCNP, XMCNN) at 130.2 mV at mid common mode on the other side of the same node. At
ff_3v6_m40c_rcwcs the cascodes set it (131.4 mV), at ss_3v0_105c_rcbcs the tracking outputs
(119.8 mV) and at ss_3v6_m40c the top sources (149.3 mV).

An earlier run of the same command missed the row at the three last crossings (91.0, 99.7 and
98.8 mV), because the NMOS cascode gate then moved with the cascodes' own VGS over temperature and
with the full drop of its 115 kOhm rppd over the resistor corners, while the first-stage outputs
above the cascodes follow neither. The design notes give the cause and the fix, and the attempt is
recorded in doc/attempts/.
