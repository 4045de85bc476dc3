Crossings
=========

The three corners of the specification join slow devices with low supply and cold, and fast
devices with high supply and heat. We also run every bench that carries a whole-circuit row, and
each drawn block's own bench, at eleven other crossings of process, supply, temperature and
passives, skewed devices among them, to find a case that the three corners hide. These runs are
outside CI.

The record below comes from ``make crossings`` (``JOBS=8``) in a fresh clone of commit 2fdc6f2,
the tree that CI signed off. Each run is ``signoff sim signoff/crossings/ilona_crossings.toml
BENCH --corner CORNER --samples 0``, so no mismatch was drawn. The 143 runs took 30 minutes on
8 cores, beside one other simulation.

=====================  =======  ====  =====  =========  ==========
Corner                 MOS      VDD   Temp   R and C    HBT
=====================  =======  ====  =====  =========  ==========
``ss_1p08V_85C``       ss       1.08  85     wcs        wcs
``ff_1p08V_85C``       ff       1.08  85     bcs        bcs
``ff_1p32V_m40C``      ff       1.32  -40    bcs        bcs
``ss_1p32V_m40C``      ss       1.32  -40    wcs        wcs
``ss_bcs_1p08V_m40C``  ss       1.08  -40    bcs        wcs
``ff_wcs_1p32V_85C``   ff       1.32  85     wcs        bcs
``sf_wcs_1p08V_m40C``  sf       1.08  -40    wcs        wcs
``fs_wcs_1p08V_m40C``  fs       1.08  -40    wcs        wcs
``sf_bcs_1p32V_85C``   sf       1.32  85     bcs        bcs
``fs_bcs_1p32V_85C``   fs       1.32  85     bcs        bcs
``tt_wcs_1p08V_85C``   tt       1.08  85     wcs        wcs
=====================  =======  ====  =====  =========  ==========

Findings
--------

Every run finished. At every crossing every row that its bench carries was met, with one
exception, function_typ. The specification holds function_typ at the typical corner alone. Code 0
at 1.0 pF lies at 2.5454 GHz at ``ss_bcs_1p08V_m40C`` and 2.5509 GHz at ``sf_bcs_1p32V_85C``,
above 2.53 GHz, because bcs capacitors take 10% off the array's fixed pair. ``trim`` brings both
into the band, to 2.4281 and 2.4304 GHz at code 12, with 3 LSB to spare. The two misses that the
earlier record listed (pushing at ``ss_bcs_1p08V_m40C`` and the start-up margin at ff devices,
wcs passives, 1.08 V and 85 C) are met.

The worst figure of each quantity that the frequency plan and the margins are held to:

=======================================  ==============  =====================  ============
Quantity                                 Target          Worst                  Crossing
=======================================  ==============  =====================  ============
Code 0 at 1.0 pF (``main.f_ghz``)        at least 2.43   2.4459 GHz             ff_wcs_1p32V_85C
Fixed capacitance (``tuning``)           at most 1.4     1.3382 pF              fs_wcs_1p08V_m40C
Span (``tuning``)                        at least 8      8.43%                  fs_wcs_1p08V_m40C
Start-up margin (``margin``)             at least 2      2.221                  ss_1p08V_85C
Pushing (``pushing``)                    at most 80      45.3 MHz/V             ss_bcs_1p08V_m40C
``tail_ratio`` (``main``)                at least 0.9    0.911                  ss_bcs_1p08V_m40C
Trimmed frequency (``trim``)             2.33 to 2.53    2.4234 to 2.4340 GHz   ss_1p08V_85C, ff_wcs_1p32V_85C
Start-up (``startup``)                   at most 150     32.8 ns                ss_1p08V_85C
Amplitude (``startup``)                  at least 300    582 mV                 ff_1p08V_85C
Model against transistors (``model``)    at most 1.5     1.03%                  ff_1p32V_m40C
=======================================  ==============  =====================  ============

The closest cases that are met are these:

* The array's LSB step is 18.06 fF at ``ss_bcs_1p08V_m40C``, against the project's floor of 18 fF.
  It follows the MIM capacitance, so it is least wherever the capacitors are at their best case.
* ``tail_ratio`` is 0.911 at ``ss_bcs_1p08V_m40C``. Eight mismatch samples there (``signoff sim
  signoff/crossings/ilona_crossings.toml main --corner ss_bcs_1p08V_m40C --samples 8`` on a copy
  of the same tree, run apart from the table) gave 0.908 to 0.915.
* The tail delivers 1.21 times its programmed current at ``ff_wcs_1p32V_85C``, where the whole
  circuit draws 6.91 mA (the supply-current row holds 7 mA at the typical corner).
* The buffer divides from 180 mV at ``ss_bcs_1p08V_m40C``, against 300 mV.
* The largest gate voltage is 1.35 V at ``ss_1p32V_m40C`` (limit 1.65 V), and the buffer's least
  phase margin is 62.2 degrees at ``sf_wcs_1p08V_m40C``.

Drift, noise and the counter were not run at the crossings.

Record
------

The tables below were typed out by ``benches/crossings_table.py`` from the run's logs: the summary
first, then, for each bench, the rows that signoff judged and every figure that the bench printed.
A cell that reads "(exit 1)" belongs to a run that printed its figures and then missed a row.

Summary
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - ``main.f_ghz``
     - ``trim.f_ghz``
     - ``tuning.c_fixed_pf``
     - ``tuning.span_pct``
     - ``margin.startup_margin``
     - ``pushing.push_mhz_per_v``
     - ``main.tail_ratio``
     - ``startup.startup_ns``
     - ``startup.amp_mv``
     - ``bufloop.min_amp_mv``
     - ``model.err_pct``
   * - ff_1p08V_85C
     - 2.5173
     - 2.429
     - 1.1964
     - 9.0152
     - 2.4158
     - 16.918
     - 1.062
     - 22.773
     - 582.34
     - 40
     - 0.27694
   * - ff_1p32V_m40C
     - 2.4936
     - 2.4269
     - 1.2554
     - 8.7612
     - 5.2952
     - 33.024
     - 1.0509
     - 16.579
     - 806.73
     - 40
     - 1.0251
   * - ff_wcs_1p32V_85C
     - 2.4459
     - 2.434
     - 1.3243
     - 8.5303
     - 2.4649
     - 18.568
     - 1.2101
     - 31.05
     - 616.62
     - 40
     - 0.38839
   * - fs_bcs_1p32V_85C
     - 2.5211
     - 2.4325
     - 1.1909
     - 9.0005
     - 2.5356
     - 19.622
     - 1.0447
     - 20.806
     - 658.12
     - 40
     - 0.32487
   * - fs_wcs_1p08V_m40C
     - 2.4491
     - 2.4258
     - 1.3382
     - 8.4325
     - 4.8293
     - 37.736
     - 0.96634
     - 21.817
     - 850.1
     - 75
     - 0.89231
   * - sf_bcs_1p32V_85C
     - 2.5509 (exit 1)
     - 2.4304
     - 1.1405
     - 9.227
     - 2.2717
     - 18.253
     - 1.0738 (exit 1)
     - 26.638
     - 620.29
     - 40
     - 0.26905
   * - sf_wcs_1p08V_m40C
     - 2.4774
     - 2.4297
     - 1.2857
     - 8.6084
     - 4.4982
     - 35.246
     - 1.0016
     - 24.94
     - 822.75
     - 75
     - 0.82769
   * - ss_1p08V_85C
     - 2.496
     - 2.4234
     - 1.2349
     - 8.8137
     - 2.2208
     - 23.029
     - 0.99976
     - 32.815
     - 650.95
     - 110
     - 0.2499
   * - ss_1p32V_m40C
     - 2.4735
     - 2.426
     - 1.2933
     - 8.569
     - 4.8521
     - 44.021
     - 1.0185
     - 23.005
     - 917.73
     - 40
     - 0.89487
   * - ss_bcs_1p08V_m40C
     - 2.5454 (exit 1)
     - 2.4281
     - 1.1659
     - 9.0917
     - 4.9207
     - 45.286
     - 0.91125 (exit 1)
     - 16.498
     - 892.33
     - 180
     - 0.74499
   * - tt_wcs_1p08V_85C
     - 2.4757
     - 2.4274
     - 1.2702
     - 8.7016
     - 2.2676
     - 19.177
     - 1.0599
     - 32.65
     - 618.03
     - 75
     - 0.28234

``array``
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - lsb met (18.23522), q_full_code met (92.7101)
     - c_code0_ff 568.28, lsb_ff 18.235, c_code15_ff 845.68, step_min_ff 18.235, step_max_ff 19.34, q_code0 374.94, q_code15 92.71, rp_code0_ohm 43754, rp_code15_ohm 7269.9, q_bit0 34.676, q_bit1 34.841, q_bit2 36.118, q_bit3 37.256
   * - ff_1p32V_m40C
     - lsb met (18.36149), q_full_code met (132.1892)
     - c_code0_ff 567.52, lsb_ff 18.361, c_code15_ff 845.45, step_min_ff 18.361, step_max_ff 19.093, q_code0 353.68, q_code15 132.19, rp_code0_ohm 41328, rp_code15_ohm 10369, q_bit0 68.292, q_bit1 56.087, q_bit2 56.351, q_bit3 58.234
   * - ff_wcs_1p32V_85C
     - lsb met (23.22464), q_full_code met (93.56907)
     - c_code0_ff 672.06, lsb_ff 23.225, c_code15_ff 1024.1, step_min_ff 23.225, step_max_ff 24.301, q_code0 495.39, q_code15 93.569, rp_code0_ohm 48882, rp_code15_ohm 6058.8, q_bit0 30.955, q_bit1 33.79, q_bit2 36.481, q_bit3 38.414
   * - fs_bcs_1p32V_85C
     - lsb met (18.32138), q_full_code met (110.6657)
     - c_code0_ff 568.05, lsb_ff 18.321, c_code15_ff 845.76, step_min_ff 18.321, step_max_ff 19.157, q_code0 359.32, q_code15 110.67, rp_code0_ohm 41948, rp_code15_ohm 8677.1, q_bit0 48.473, q_bit1 43.953, q_bit2 44.866, q_bit3 46.394
   * - fs_wcs_1p08V_m40C
     - lsb met (23.08423), q_full_code met (91.05332)
     - c_code0_ff 672.22, lsb_ff 23.084, c_code15_ff 1023.7, step_min_ff 23.083, step_max_ff 24.555, q_code0 449.29, q_code15 91.053, rp_code0_ohm 44323, rp_code15_ohm 5898.4, q_bit0 30.37, q_bit1 33.665, q_bit2 35.967, q_bit3 37.388
   * - sf_bcs_1p32V_85C
     - lsb met (18.27286), q_full_code met (110.2558)
     - c_code0_ff 568.43, lsb_ff 18.273, c_code15_ff 845.77, step_min_ff 18.273, step_max_ff 19.211, q_code0 363.34, q_code15 110.26, rp_code0_ohm 42388, rp_code15_ohm 8644.9, q_bit0 46.595, q_bit1 43.459, q_bit2 44.603, q_bit3 46.137
   * - sf_wcs_1p08V_m40C
     - lsb met (23.00929), q_full_code met (86.53148)
     - c_code0_ff 672.65, lsb_ff 23.009, c_code15_ff 1023.7, step_min_ff 23.008, step_max_ff 24.651, q_code0 428.37, q_code15 86.531, rp_code0_ohm 42232, rp_code15_ohm 5605.6, q_bit0 29.055, q_bit1 32.18, q_bit2 34.162, q_bit3 35.315
   * - ss_1p08V_85C
     - lsb met (22.98047), q_full_code met (72.29083)
     - c_code0_ff 673.24, lsb_ff 22.98, c_code15_ff 1023.9, step_min_ff 22.98, step_max_ff 24.652, q_code0 428.1, q_code15 72.291, rp_code0_ohm 42168, rp_code15_ohm 4681.8, q_bit0 23.851, q_bit1 26.292, q_bit2 27.816, q_bit3 28.718
   * - ss_1p32V_m40C
     - lsb met (23.15234), q_full_code met (112.722)
     - c_code0_ff 672.33, lsb_ff 23.152, c_code15_ff 1023.8, step_min_ff 23.152, step_max_ff 24.373, q_code0 480.81, q_code15 112.72, rp_code0_ohm 47424, rp_code15_ohm 7301.3, q_bit0 37.806, q_bit1 41.793, q_bit2 45.453, q_bit3 48.009
   * - ss_bcs_1p08V_m40C
     - lsb met (18.06409), q_full_code met (99.05764)
     - c_code0_ff 568.89, lsb_ff 18.064, c_code15_ff 845.37, step_min_ff 18.061, step_max_ff 19.604, q_code0 383.8, q_code15 99.058, rp_code0_ohm 44739, rp_code15_ohm 7770.5, q_bit0 34.95, q_bit1 37.373, q_bit2 39.127, q_bit3 40.234
   * - tt_wcs_1p08V_85C
     - lsb met (23.05796), q_full_code met (76.49851)
     - c_code0_ff 672.75, lsb_ff 23.058, c_code15_ff 1024, step_min_ff 23.058, step_max_ff 24.571, q_code0 447.71, q_code15 76.499, rp_code0_ohm 44132, rp_code15_ohm 4954.1, q_bit0 25.132, q_bit1 27.737, q_bit2 29.497, q_bit3 30.585

``bufloop``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - buffer_stability met (65.5), buffer_sensitivity met (40)
     - pm_xrfb_deg 109.37, pm_xrfb2_deg 65.5, pm_deg 65.5, min_amp_mv 40, cin_ff 31.57, buf_dc_ua 893.2, buf_idd_ua 967, div_idd_ua 95
   * - ff_1p32V_m40C
     - buffer_stability met (64.98), buffer_sensitivity met (40)
     - pm_xrfb_deg 104.13, pm_xrfb2_deg 64.98, pm_deg 64.98, min_amp_mv 40, cin_ff 34.72, buf_dc_ua 1261, buf_idd_ua 1275.4, div_idd_ua 117.6
   * - ff_wcs_1p32V_85C
     - buffer_stability met (71.55), buffer_sensitivity met (40)
     - pm_xrfb_deg 105.1, pm_xrfb2_deg 71.55, pm_deg 71.55, min_amp_mv 40, cin_ff 35.08, buf_dc_ua 1230.9, buf_idd_ua 1158.7, div_idd_ua 121.2
   * - fs_bcs_1p32V_85C
     - buffer_stability met (66.97), buffer_sensitivity met (40)
     - pm_xrfb_deg 106.5, pm_xrfb2_deg 66.97, pm_deg 66.97, min_amp_mv 40, cin_ff 32.7, buf_dc_ua 1241.6, buf_idd_ua 1257.6, div_idd_ua 114.4
   * - fs_wcs_1p08V_m40C
     - buffer_stability met (65.19), buffer_sensitivity met (75)
     - pm_xrfb_deg 106.55, pm_xrfb2_deg 65.19, pm_deg 65.19, min_amp_mv 75, cin_ff 33.99, buf_dc_ua 604.6, buf_idd_ua 805.9, div_idd_ua 97.9
   * - sf_bcs_1p32V_85C
     - buffer_stability met (65.59), buffer_sensitivity met (40)
     - pm_xrfb_deg 107.13, pm_xrfb2_deg 65.59, pm_deg 65.59, min_amp_mv 40, cin_ff 31.81, buf_dc_ua 1170.1, buf_idd_ua 1209.8, div_idd_ua 113.7
   * - sf_wcs_1p08V_m40C
     - buffer_stability met (62.17), buffer_sensitivity met (75)
     - pm_xrfb_deg 107.35, pm_xrfb2_deg 62.17, pm_deg 62.17, min_amp_mv 75, cin_ff 32.98, buf_dc_ua 549, buf_idd_ua 768.1, div_idd_ua 96.8
   * - ss_1p08V_85C
     - buffer_stability met (65.79), buffer_sensitivity met (110)
     - pm_xrfb_deg 109.69, pm_xrfb2_deg 65.79, pm_deg 65.79, min_amp_mv 110, cin_ff 31.37, buf_dc_ua 575.8, buf_idd_ua 740.5, div_idd_ua 92.6
   * - ss_1p32V_m40C
     - buffer_stability met (64.54), buffer_sensitivity met (40)
     - pm_xrfb_deg 103.98, pm_xrfb2_deg 64.54, pm_deg 64.54, min_amp_mv 40, cin_ff 34.71, buf_dc_ua 836.8, buf_idd_ua 1034.5, div_idd_ua 116.6
   * - ss_bcs_1p08V_m40C
     - buffer_stability met (70.3), buffer_sensitivity met (180)
     - pm_xrfb_deg 109.21, pm_xrfb2_deg 70.3, pm_deg 70.3, min_amp_mv 180, cin_ff 30.82, buf_dc_ua 571.6, buf_idd_ua 808.8, div_idd_ua 91.3
   * - tt_wcs_1p08V_85C
     - buffer_stability met (65.38), buffer_sensitivity met (75)
     - pm_xrfb_deg 108.94, pm_xrfb2_deg 65.38, pm_deg 65.38, min_amp_mv 75, cin_ff 32.24, buf_dc_ua 673.7, buf_idd_ua 804.4, div_idd_ua 96.1

``division``
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - none
     - f_ghz 2.2848, f_tank_ghz 2.2848, div_err_pct 0.0014205, amp_mv 579.53, idd_ma 5.9981
   * - ff_1p32V_m40C
     - none
     - f_ghz 2.2697, f_tank_ghz 2.2697, div_err_pct 0.0016063, amp_mv 804.63, idd_ma 6.5601
   * - ff_wcs_1p32V_85C
     - none
     - f_ghz 2.2016, f_tank_ghz 2.2016, div_err_pct 0.0022691, amp_mv 613.03, idd_ma 6.8666
   * - fs_bcs_1p32V_85C
     - none
     - f_ghz 2.2884, f_tank_ghz 2.2884, div_err_pct 0.0025958, amp_mv 655.86, idd_ma 6.4977
   * - fs_wcs_1p08V_m40C
     - none
     - f_ghz 2.2087, f_tank_ghz 2.2091, div_err_pct 0.021455, amp_mv 846.4, idd_ma 5.4113
   * - sf_bcs_1p32V_85C
     - none
     - f_ghz 2.31, f_tank_ghz 2.3099, div_err_pct 0.0083555, amp_mv 612.56, idd_ma 6.5199
   * - sf_wcs_1p08V_m40C
     - none
     - f_ghz 2.2301, f_tank_ghz 2.2304, div_err_pct 0.0057786, amp_mv 811.51, idd_ma 5.4798
   * - ss_1p08V_85C
     - none
     - f_ghz 2.2402, f_tank_ghz 2.2401, div_err_pct 0.008997, amp_mv 641.86, idd_ma 5.398
   * - ss_1p32V_m40C
     - none
     - f_ghz 2.2272, f_tank_ghz 2.2274, div_err_pct 0.01526, amp_mv 909.24, idd_ma 6.0285
   * - ss_bcs_1p08V_m40C
     - none
     - f_ghz 2.3102, f_tank_ghz 2.3103, div_err_pct 0.00062872, amp_mv 886.89, idd_ma 5.3164
   * - tt_wcs_1p08V_85C
     - none
     - f_ghz 2.2248, f_tank_ghz 2.2249, div_err_pct 0.0029047, amp_mv 610.89, idd_ma 5.6939

``gm_cell``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - gm_negative_conductance met (-12.3694)
     - vtail_mv 692.2, vcm_mv 395.58, g_diff_ms -12.369, b_diff_ms 7.9669
   * - ff_1p32V_m40C
     - gm_negative_conductance met (-16.1634)
     - vtail_mv 742.67, vcm_mv 446.27, g_diff_ms -16.163, b_diff_ms 8.1855
   * - ff_wcs_1p32V_85C
     - gm_negative_conductance met (-12.5434)
     - vtail_mv 692.2, vcm_mv 395.58, g_diff_ms -12.543, b_diff_ms 8.0121
   * - fs_bcs_1p32V_85C
     - gm_negative_conductance met (-12.5198)
     - vtail_mv 796.1, vcm_mv 420.08, g_diff_ms -12.52, b_diff_ms 7.7942
   * - fs_wcs_1p08V_m40C
     - gm_negative_conductance met (-16.4404)
     - vtail_mv 837.59, vcm_mv 470.77, g_diff_ms -16.44, b_diff_ms 8.0625
   * - sf_bcs_1p32V_85C
     - gm_negative_conductance met (-11.7846)
     - vtail_mv 735.66, vcm_mv 470.21, g_diff_ms -11.785, b_diff_ms 7.7258
   * - sf_wcs_1p08V_m40C
     - gm_negative_conductance met (-15.7177)
     - vtail_mv 782.12, vcm_mv 520.02, g_diff_ms -15.718, b_diff_ms 8.001
   * - ss_1p08V_85C
     - gm_negative_conductance met (-12.3566)
     - vtail_mv 839.56, vcm_mv 495.87, g_diff_ms -12.357, b_diff_ms 7.609
   * - ss_1p32V_m40C
     - gm_negative_conductance met (-16.0779)
     - vtail_mv 876.72, vcm_mv 544.75, g_diff_ms -16.078, b_diff_ms 7.844
   * - ss_bcs_1p08V_m40C
     - gm_negative_conductance met (-15.8892)
     - vtail_mv 876.72, vcm_mv 544.75, g_diff_ms -15.889, b_diff_ms 7.8002
   * - tt_wcs_1p08V_85C
     - gm_negative_conductance met (-12.3789)
     - vtail_mv 763.89, vcm_mv 444.58, g_diff_ms -12.379, b_diff_ms 7.7903

``main``
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - function_typ met (2.51735), supply_current met (6.0169), device_stress met (0.9949156), tail_headroom met (361.2105), tail_ratio met (1.061991)
     - tail_v 0.71879, core_supply_a -0.0039954, ibias_v 0.61403, tail_vsd_mv 361.21, tail_ratio 1.062, vstress_max_v 0.99492, f_ghz 2.5173, f_tank_ghz 2.5174, div_err_pct 0.00090431, amp_mv 640.52, idd_ma 6.0169
   * - ff_1p32V_m40C
     - function_typ met (2.49364), supply_current met (6.5981), device_stress met (1.276958), tail_headroom met (518.7586), tail_ratio met (1.050861)
     - tail_v 0.80124, core_supply_a -0.0039614, ibias_v 0.81721, tail_vsd_mv 518.76, tail_ratio 1.0509, vstress_max_v 1.277, f_ghz 2.4936, f_tank_ghz 2.4937, div_err_pct 0.0044834, amp_mv 842.81, idd_ma 6.5981
   * - ff_wcs_1p32V_85C
     - function_typ met (2.4459), supply_current met (6.90612), device_stress met (1.230675), tail_headroom met (562.3351), tail_ratio met (1.210141)
     - tail_v 0.75766, core_supply_a -0.0045445, ibias_v 0.84267, tail_vsd_mv 562.34, tail_ratio 1.2101, vstress_max_v 1.2307, f_ghz 2.4459, f_tank_ghz 2.4459, div_err_pct 0.0039724, amp_mv 684.66, idd_ma 6.9061
   * - fs_bcs_1p32V_85C
     - function_typ met (2.52106), supply_current met (6.53198), device_stress met (1.231924), tail_headroom met (512.5035), tail_ratio met (1.044694)
     - tail_v 0.8075, core_supply_a -0.0039377, ibias_v 0.78226, tail_vsd_mv 512.5, tail_ratio 1.0447, vstress_max_v 1.2319, f_ghz 2.5211, f_tank_ghz 2.5211, div_err_pct 0.00097528, amp_mv 724.36, idd_ma 6.532
   * - fs_wcs_1p08V_m40C
     - function_typ met (2.44906), supply_current met (5.39548), device_stress met (1.238526), tail_headroom met (212.887), tail_ratio met (0.966344)
     - tail_v 0.86711, core_supply_a -0.0036431, ibias_v 0.5056, tail_vsd_mv 212.89, tail_ratio 0.96634, vstress_max_v 1.2385, f_ghz 2.4491, f_tank_ghz 2.4494, div_err_pct 0.023133, amp_mv 902.1, idd_ma 5.3955
   * - sf_bcs_1p32V_85C
     - function_typ missed (2.55085), supply_current met (6.56258), device_stress met (1.21563), tail_headroom met (550.9946), tail_ratio met (1.073757) (exit 1)
     - tail_v 0.76901, core_supply_a -0.0040455, ibias_v 0.83011, tail_vsd_mv 550.99, tail_ratio 1.0738, vstress_max_v 1.2156, f_ghz 2.5509, f_tank_ghz 2.5508, div_err_pct 0.0058992, amp_mv 682.08, idd_ma 6.5626
   * - sf_wcs_1p08V_m40C
     - function_typ met (2.47737), supply_current met (5.47284), device_stress met (1.224865), tail_headroom met (242.92), tail_ratio met (1.001608)
     - tail_v 0.83708, core_supply_a -0.0037731, ibias_v 0.55115, tail_vsd_mv 242.92, tail_ratio 1.0016, vstress_max_v 1.2249, f_ghz 2.4774, f_tank_ghz 2.4777, div_err_pct 0.0081904, amp_mv 866.41, idd_ma 5.4728
   * - ss_1p08V_85C
     - function_typ met (2.49595), supply_current met (5.39194), device_stress met (1.172435), tail_headroom met (239.5572), tail_ratio met (0.9997605)
     - tail_v 0.84044, core_supply_a -0.0037652, ibias_v 0.51582, tail_vsd_mv 239.56, tail_ratio 0.99976, vstress_max_v 1.1724, f_ghz 2.496, f_tank_ghz 2.4959, div_err_pct 0.013291, amp_mv 735.5, idd_ma 5.3919
   * - ss_1p32V_m40C
     - function_typ met (2.4735), supply_current met (6.05427), device_stress met (1.35069), tail_headroom met (392.4211), tail_ratio met (1.018547)
     - tail_v 0.92758, core_supply_a -0.0038403, ibias_v 0.72306, tail_vsd_mv 392.42, tail_ratio 1.0185, vstress_max_v 1.3507, f_ghz 2.4735, f_tank_ghz 2.4738, div_err_pct 0.020838, amp_mv 968.73, idd_ma 6.0543
   * - ss_bcs_1p08V_m40C
     - function_typ missed (2.54535), supply_current met (5.28321), device_stress met (1.302218), tail_headroom met (178.3966), tail_ratio met (0.9112506) (exit 1)
     - tail_v 0.9016, core_supply_a -0.0034417, ibias_v 0.48497, tail_vsd_mv 178.4, tail_ratio 0.91125, vstress_max_v 1.3022, f_ghz 2.5454, f_tank_ghz 2.5455, div_err_pct 0.0011924, amp_mv 936.31, idd_ma 5.2832
   * - tt_wcs_1p08V_85C
     - function_typ met (2.47574), supply_current met (5.70145), device_stress met (1.086427), tail_headroom met (292.2), tail_ratio met (1.05989)
     - tail_v 0.7878, core_supply_a -0.0039859, ibias_v 0.56086, tail_vsd_mv 292.2, tail_ratio 1.0599, vstress_max_v 1.0864, f_ghz 2.4757, f_tank_ghz 2.4759, div_err_pct 0.0086143, amp_mv 694.4, idd_ma 5.7015

``margin``
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - startup_margin met (2.41585)
     - g_neg_ms 12.418, i_lim_ma 2.1264, c_fixed_pf 1.1739, startup_margin 2.4158
   * - ff_1p32V_m40C
     - startup_margin met (5.29523)
     - g_neg_ms 16.882, i_lim_ma 1.6903, c_fixed_pf 1.2033, startup_margin 5.2952
   * - ff_wcs_1p32V_85C
     - startup_margin met (2.46485)
     - g_neg_ms 13.749, i_lim_ma 2.3972, c_fixed_pf 1.296, startup_margin 2.4649
   * - fs_bcs_1p32V_85C
     - startup_margin met (2.53562)
     - g_neg_ms 12.925, i_lim_ma 2.397, c_fixed_pf 1.1665, startup_margin 2.5356
   * - fs_wcs_1p08V_m40C
     - startup_margin met (4.82928)
     - g_neg_ms 16.776, i_lim_ma 1.8907, c_fixed_pf 1.2894, startup_margin 4.8293
   * - sf_bcs_1p32V_85C
     - startup_margin met (2.27175)
     - g_neg_ms 11.547, i_lim_ma 2.1624, c_fixed_pf 1.1192, startup_margin 2.2717
   * - sf_wcs_1p08V_m40C
     - startup_margin met (4.49821)
     - g_neg_ms 15.637, i_lim_ma 1.7378, c_fixed_pf 1.2405, startup_margin 4.4982
   * - ss_1p08V_85C
     - startup_margin met (2.22083)
     - g_neg_ms 12.29, i_lim_ma 2.4592, c_fixed_pf 1.2132, startup_margin 2.2208
   * - ss_1p32V_m40C
     - startup_margin met (4.85215)
     - g_neg_ms 16.638, i_lim_ma 1.9684, c_fixed_pf 1.2453, startup_margin 4.8521
   * - ss_bcs_1p08V_m40C
     - startup_margin met (4.92069)
     - g_neg_ms 15.596, i_lim_ma 1.7962, c_fixed_pf 1.1263, startup_margin 4.9207
   * - tt_wcs_1p08V_85C
     - startup_margin met (2.26756)
     - g_neg_ms 12.599, i_lim_ma 2.3646, c_fixed_pf 1.2468, startup_margin 2.2676

``model``
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - model met (0.276936)
     - g_neg_ms 12.418, i_lim_ma 2.1264, c_fixed_pf 1.1739, startup_margin 2.4158, err_pct 0.27694
   * - ff_1p32V_m40C
     - model met (1.02506)
     - g_neg_ms 16.882, i_lim_ma 1.6903, c_fixed_pf 1.2033, startup_margin 5.2952, err_pct 1.0251
   * - ff_wcs_1p32V_85C
     - model met (0.388386)
     - g_neg_ms 13.749, i_lim_ma 2.3972, c_fixed_pf 1.296, startup_margin 2.4649, err_pct 0.38839
   * - fs_bcs_1p32V_85C
     - model met (0.324868)
     - g_neg_ms 12.925, i_lim_ma 2.397, c_fixed_pf 1.1665, startup_margin 2.5356, err_pct 0.32487
   * - fs_wcs_1p08V_m40C
     - model met (0.892307)
     - g_neg_ms 16.776, i_lim_ma 1.8907, c_fixed_pf 1.2894, startup_margin 4.8293, err_pct 0.89231
   * - sf_bcs_1p32V_85C
     - model met (0.269052)
     - g_neg_ms 11.547, i_lim_ma 2.1624, c_fixed_pf 1.1192, startup_margin 2.2717, err_pct 0.26905
   * - sf_wcs_1p08V_m40C
     - model met (0.827692)
     - g_neg_ms 15.637, i_lim_ma 1.7378, c_fixed_pf 1.2405, startup_margin 4.4982, err_pct 0.82769
   * - ss_1p08V_85C
     - model met (0.249905)
     - g_neg_ms 12.29, i_lim_ma 2.4592, c_fixed_pf 1.2132, startup_margin 2.2208, err_pct 0.2499
   * - ss_1p32V_m40C
     - model met (0.894872)
     - g_neg_ms 16.638, i_lim_ma 1.9684, c_fixed_pf 1.2453, startup_margin 4.8521, err_pct 0.89487
   * - ss_bcs_1p08V_m40C
     - model met (0.744993)
     - g_neg_ms 15.596, i_lim_ma 1.7962, c_fixed_pf 1.1263, startup_margin 4.9207, err_pct 0.74499
   * - tt_wcs_1p08V_85C
     - model met (0.282336)
     - g_neg_ms 12.599, i_lim_ma 2.3646, c_fixed_pf 1.2468, startup_margin 2.2676, err_pct 0.28234

``prescaler``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - none
     - ta20 9.3037e-09, tb20 4.1304e-08, ta25 7.604e-09, tb25 3.3204e-08, ta28 6.8752e-09, tb28 2.9732e-08, idd25 -8.7211e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 87.211
   * - ff_1p32V_m40C
     - none
     - ta20 1.5054e-08, tb20 4.7054e-08, ta25 1.2154e-08, tb25 3.7754e-08, ta28 1.0911e-08, tb28 3.3768e-08, idd25 -0.00010773, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 107.73
   * - ff_wcs_1p32V_85C
     - none
     - ta20 1.36e-08, tb20 4.56e-08, ta25 1.1001e-08, tb25 3.6601e-08, ta28 9.8865e-09, tb28 3.2744e-08, idd25 -0.00011128, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 111.28
   * - fs_bcs_1p32V_85C
     - none
     - ta20 1.5199e-08, tb20 4.7199e-08, ta25 1.2299e-08, tb25 3.7899e-08, ta28 1.1057e-08, tb28 3.3914e-08, idd25 -0.00010498, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 104.98
   * - fs_wcs_1p08V_m40C
     - none
     - ta20 1.5572e-08, tb20 4.7572e-08, ta25 1.2671e-08, tb25 3.8271e-08, ta28 1.1427e-08, tb28 3.4284e-08, idd25 -8.9752e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 89.752
   * - sf_bcs_1p32V_85C
     - none
     - ta20 1.3175e-08, tb20 4.5175e-08, ta25 1.0676e-08, tb25 3.6276e-08, ta28 6.7471e-09, tb28 2.9604e-08, idd25 -0.00010433, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 104.33
   * - sf_wcs_1p08V_m40C
     - none
     - ta20 1.5535e-08, tb20 4.7535e-08, ta25 1.2634e-08, tb25 3.8234e-08, ta28 1.1391e-08, tb28 3.4248e-08, idd25 -8.8053e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 88.053
   * - ss_1p08V_85C
     - none
     - ta20 1.5774e-08, tb20 4.7774e-08, ta25 1.2869e-08, tb25 3.8469e-08, ta28 1.1622e-08, tb28 3.4479e-08, idd25 -8.4805e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 84.805
   * - ss_1p32V_m40C
     - none
     - ta20 1.5284e-08, tb20 4.7284e-08, ta25 1.2384e-08, tb25 3.7984e-08, ta28 1.1141e-08, tb28 3.3998e-08, idd25 -0.00010634, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 106.34
   * - ss_bcs_1p08V_m40C
     - none
     - ta20 1.5747e-08, tb20 4.7747e-08, ta25 1.2845e-08, tb25 3.8445e-08, ta28 1.1601e-08, tb28 3.4458e-08, idd25 -8.3178e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 83.178
   * - tt_wcs_1p08V_85C
     - none
     - ta20 1.5527e-08, tb20 4.7527e-08, ta25 1.2626e-08, tb25 3.8226e-08, ta28 1.1381e-08, tb28 3.4239e-08, idd25 -8.7615e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 87.615

``pushing``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - pushing met (16.918), division_pushing met (0.00031586)
     - f_vdd_ghz 2.6387, push_mhz_per_v 16.918, div_err_pct 0.00031586
   * - ff_1p32V_m40C
     - pushing met (33.0241), division_pushing met (0.00094252)
     - f_vdd_ghz 2.6104, push_mhz_per_v 33.024, div_err_pct 0.00094252
   * - ff_wcs_1p32V_85C
     - pushing met (18.5676), division_pushing met (0.000530711)
     - f_vdd_ghz 2.5571, push_mhz_per_v 18.568, div_err_pct 0.00053071
   * - fs_bcs_1p32V_85C
     - pushing met (19.6219), division_pushing met (0.000206596)
     - f_vdd_ghz 2.6424, push_mhz_per_v 19.622, div_err_pct 0.0002066
   * - fs_wcs_1p08V_m40C
     - pushing met (37.7364), division_pushing met (0.000779697)
     - f_vdd_ghz 2.5592, push_mhz_per_v 37.736, div_err_pct 0.0007797
   * - sf_bcs_1p32V_85C
     - pushing met (18.2528), division_pushing met (0.00058042)
     - f_vdd_ghz 2.6759, push_mhz_per_v 18.253, div_err_pct 0.00058042
   * - sf_wcs_1p08V_m40C
     - pushing met (35.2461), division_pushing met (0.00220153)
     - f_vdd_ghz 2.5896, push_mhz_per_v 35.246, div_err_pct 0.0022015
   * - ss_1p08V_85C
     - pushing met (23.0293), division_pushing met (0.0010222)
     - f_vdd_ghz 2.6125, push_mhz_per_v 23.029, div_err_pct 0.0010222
   * - ss_1p32V_m40C
     - pushing met (44.0212), division_pushing met (0.00112305)
     - f_vdd_ghz 2.5857, push_mhz_per_v 44.021, div_err_pct 0.0011231
   * - ss_bcs_1p08V_m40C
     - pushing met (45.2857), division_pushing met (0.000683456)
     - f_vdd_ghz 2.6689, push_mhz_per_v 45.286, div_err_pct 0.00068346
   * - tt_wcs_1p08V_85C
     - pushing met (19.1769), division_pushing met (0.000443405)
     - f_vdd_ghz 2.5901, push_mhz_per_v 19.177, div_err_pct 0.00044341

``startup``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - startup met (22.7731), amplitude met (582.335), buffer_startup met (13.0678)
     - gate_before 0.61397, gate_after 0.61519, tail_step_mv 1.2133, startup_ns 22.773, clk_ns 13.068, amp_mv 582.34, div_err_pct 0.0060897
   * - ff_1p32V_m40C
     - startup met (16.5791), amplitude met (806.726), buffer_startup met (9.54426)
     - gate_before 0.81696, gate_after 0.81928, tail_step_mv 2.32, startup_ns 16.579, clk_ns 9.5443, amp_mv 806.73, div_err_pct 0.0074171
   * - ff_wcs_1p32V_85C
     - startup met (31.05), amplitude met (616.616), buffer_startup met (18.1446)
     - gate_before 0.84248, gate_after 0.84413, tail_step_mv 1.6501, startup_ns 31.05, clk_ns 18.145, amp_mv 616.62, div_err_pct 0.02644
   * - fs_bcs_1p32V_85C
     - startup met (20.8056), amplitude met (658.117), buffer_startup met (15.0502)
     - gate_before 0.78199, gate_after 0.78292, tail_step_mv 0.9263, startup_ns 20.806, clk_ns 15.05, amp_mv 658.12, div_err_pct 0.012303
   * - fs_wcs_1p08V_m40C
     - startup met (21.8172), amplitude met (850.095), buffer_startup met (17.2204)
     - gate_before 0.50539, gate_after 0.50719, tail_step_mv 1.7917, startup_ns 21.817, clk_ns 17.22, amp_mv 850.1, div_err_pct 0.020229
   * - sf_bcs_1p32V_85C
     - startup met (26.6377), amplitude met (620.292), buffer_startup met (17.1885)
     - gate_before 0.82988, gate_after 0.83134, tail_step_mv 1.4615, startup_ns 26.638, clk_ns 17.189, amp_mv 620.29, div_err_pct 0.013036
   * - sf_wcs_1p08V_m40C
     - startup met (24.9401), amplitude met (822.747), buffer_startup met (16.6524)
     - gate_before 0.55096, gate_after 0.55351, tail_step_mv 2.5506, startup_ns 24.94, clk_ns 16.652, amp_mv 822.75, div_err_pct 0.024986
   * - ss_1p08V_85C
     - startup met (32.8154), amplitude met (650.952), buffer_startup met (24.1964)
     - gate_before 0.5156, gate_after 0.51664, tail_step_mv 1.0366, startup_ns 32.815, clk_ns 24.196, amp_mv 650.95, div_err_pct 0.029688
   * - ss_1p32V_m40C
     - startup met (23.005), amplitude met (917.732), buffer_startup met (11.0089)
     - gate_before 0.72274, gate_after 0.72426, tail_step_mv 1.5139, startup_ns 23.005, clk_ns 11.009, amp_mv 917.73, div_err_pct 0.019358
   * - ss_bcs_1p08V_m40C
     - startup met (16.4984), amplitude met (892.334), buffer_startup met (17.2584)
     - gate_before 0.48477, gate_after 0.4878, tail_step_mv 3.0325, startup_ns 16.498, clk_ns 17.258, amp_mv 892.33, div_err_pct 0.0031917
   * - tt_wcs_1p08V_85C
     - startup met (32.6496), amplitude met (618.027), buffer_startup met (20.8495)
     - gate_before 0.56068, gate_after 0.56198, tail_step_mv 1.298, startup_ns 32.65, clk_ns 20.849, amp_mv 618.03, div_err_pct 0.050658

``tail_cell``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - tail_current met (3.662773)
     - itail 0.0036628, vbias 0.021855, tail_ma 3.6628, vb_mv 21.855
   * - ff_1p32V_m40C
     - tail_current met (3.576457)
     - itail 0.0035765, vbias 0.021978, tail_ma 3.5765, vb_mv 21.978
   * - ff_wcs_1p32V_85C
     - tail_current met (4.034476)
     - itail 0.0040345, vbias 0.029311, tail_ma 4.0345, vb_mv 29.311
   * - fs_bcs_1p32V_85C
     - tail_current met (3.509625)
     - itail 0.0035096, vbias 0.021233, tail_ma 3.5096, vb_mv 21.233
   * - fs_wcs_1p08V_m40C
     - tail_current met (3.544529)
     - itail 0.0035445, vbias 0.02562, tail_ma 3.5445, vb_mv 25.62
   * - sf_bcs_1p32V_85C
     - tail_current met (3.601067)
     - itail 0.0036011, vbias 0.021769, tail_ma 3.6011, vb_mv 21.769
   * - sf_wcs_1p08V_m40C
     - tail_current met (3.63337)
     - itail 0.0036334, vbias 0.026247, tail_ma 3.6334, vb_mv 26.247
   * - ss_1p08V_85C
     - tail_current met (3.555982)
     - itail 0.003556, vbias 0.025485, tail_ma 3.556, vb_mv 25.485
   * - ss_1p32V_m40C
     - tail_current met (3.522859)
     - itail 0.0035229, vbias 0.0259, tail_ma 3.5229, vb_mv 25.9
   * - ss_bcs_1p08V_m40C
     - tail_current met (3.443863)
     - itail 0.0034439, vbias 0.020834, tail_ma 3.4439, vb_mv 20.834
   * - tt_wcs_1p08V_85C
     - tail_current met (3.698929)
     - itail 0.0036989, vbias 0.026504, tail_ma 3.6989, vb_mv 26.504

``trim``
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - function met (2.42898)
     - f_ghz 2.429, code 9, div_err_pct 0.0031342
   * - ff_1p32V_m40C
     - function met (2.42692)
     - f_ghz 2.4269, code 7, div_err_pct 0.0036601
   * - ff_wcs_1p32V_85C
     - function met (2.43402)
     - f_ghz 2.434, code 1, div_err_pct 0.0040973
   * - fs_bcs_1p32V_85C
     - function met (2.43251)
     - f_ghz 2.4325, code 9, div_err_pct 0.00074792
   * - fs_wcs_1p08V_m40C
     - function met (2.42584)
     - f_ghz 2.4258, code 2, div_err_pct 0.022852
   * - sf_bcs_1p32V_85C
     - function met (2.43039)
     - f_ghz 2.4304, code 12, div_err_pct 0.0072311
   * - sf_wcs_1p08V_m40C
     - function met (2.42974)
     - f_ghz 2.4297, code 4, div_err_pct 0.0080576
   * - ss_1p08V_85C
     - function met (2.42341)
     - f_ghz 2.4234, code 6, div_err_pct 0.010992
   * - ss_1p32V_m40C
     - function met (2.42598)
     - f_ghz 2.426, code 4, div_err_pct 0.020065
   * - ss_bcs_1p08V_m40C
     - function met (2.42809)
     - f_ghz 2.4281, code 12, div_err_pct 0.0010853
   * - tt_wcs_1p08V_85C
     - function met (2.42744)
     - f_ghz 2.4274, code 4, div_err_pct 0.0083739

``tuning``
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - span met (9.01516), monotonic met (51.4157), fixed_capacitance met (1.19637), division_tuning met (0.00432078)
     - f_800ff_ghz 2.6388, f_900ff_ghz 2.5759, f_1000ff_ghz 2.5173, f_1100ff_ghz 2.4626, f_1200ff_ghz 2.4112, span_pct 9.0152, step_min_mhz 51.416, c_fixed_pf 1.1964, div_err_pct 0.0043208
   * - ff_1p32V_m40C
     - span met (8.76124), monotonic met (49.5366), fixed_capacitance met (1.25541), division_tuning met (0.00535069)
     - f_800ff_ghz 2.6105, f_900ff_ghz 2.55, f_1000ff_ghz 2.4936, f_1100ff_ghz 2.4409, f_1200ff_ghz 2.3914, span_pct 8.7612, step_min_mhz 49.537, c_fixed_pf 1.2554, div_err_pct 0.0053507
   * - ff_wcs_1p32V_85C
     - span met (8.53034), monotonic met (47.5129), fixed_capacitance met (1.32428), division_tuning met (0.00641819)
     - f_800ff_ghz 2.5571, f_900ff_ghz 2.4997, f_1000ff_ghz 2.4459, f_1100ff_ghz 2.3954, f_1200ff_ghz 2.3479, span_pct 8.5303, step_min_mhz 47.513, c_fixed_pf 1.3243, div_err_pct 0.0064182
   * - fs_bcs_1p32V_85C
     - span met (9.00046), monotonic met (51.4096), fixed_capacitance met (1.19092), division_tuning met (0.00293369)
     - f_800ff_ghz 2.6425, f_900ff_ghz 2.5796, f_1000ff_ghz 2.5211, f_1100ff_ghz 2.4663, f_1200ff_ghz 2.4149, span_pct 9.0005, step_min_mhz 51.41, c_fixed_pf 1.1909, div_err_pct 0.0029337
   * - fs_wcs_1p08V_m40C
     - span met (8.4325), monotonic met (47.029), fixed_capacitance met (1.33824), division_tuning met (0.0238742)
     - f_800ff_ghz 2.5592, f_900ff_ghz 2.5023, f_1000ff_ghz 2.4491, f_1100ff_ghz 2.3991, f_1200ff_ghz 2.3521, span_pct 8.4325, step_min_mhz 47.029, c_fixed_pf 1.3382, div_err_pct 0.023874
   * - sf_bcs_1p32V_85C
     - span met (9.227), monotonic met (53.2097), fixed_capacitance met (1.14053), division_tuning met (0.00693571)
     - f_800ff_ghz 2.677, f_900ff_ghz 2.6116, f_1000ff_ghz 2.5509, f_1100ff_ghz 2.4941, f_1200ff_ghz 2.4408, span_pct 9.227, step_min_mhz 53.21, c_fixed_pf 1.1405, div_err_pct 0.0069357
   * - sf_wcs_1p08V_m40C
     - span met (8.60836), monotonic met (48.233), fixed_capacitance met (1.28566), division_tuning met (0.00849174)
     - f_800ff_ghz 2.5914, f_900ff_ghz 2.5324, f_1000ff_ghz 2.4774, f_1100ff_ghz 2.4257, f_1200ff_ghz 2.3775, span_pct 8.6084, step_min_mhz 48.233, c_fixed_pf 1.2857, div_err_pct 0.0084917
   * - ss_1p08V_85C
     - span met (8.81369), monotonic met (49.9863), fixed_capacitance met (1.23491), division_tuning met (0.0132912)
     - f_800ff_ghz 2.6134, f_900ff_ghz 2.5527, f_1000ff_ghz 2.496, f_1100ff_ghz 2.4427, f_1200ff_ghz 2.3928, span_pct 8.8137, step_min_mhz 49.986, c_fixed_pf 1.2349, div_err_pct 0.013291
   * - ss_1p32V_m40C
     - span met (8.56904), monotonic met (48.174), fixed_capacitance met (1.29327), division_tuning met (0.0234059)
     - f_800ff_ghz 2.5866, f_900ff_ghz 2.5282, f_1000ff_ghz 2.4735, f_1100ff_ghz 2.4223, f_1200ff_ghz 2.3741, span_pct 8.569, step_min_mhz 48.174, c_fixed_pf 1.2933, div_err_pct 0.023406
   * - ss_bcs_1p08V_m40C
     - span met (9.09175), monotonic met (52.2959), fixed_capacitance met (1.16594), division_tuning met (0.00181538)
     - f_800ff_ghz 2.6695, f_900ff_ghz 2.6052, f_1000ff_ghz 2.5454, f_1100ff_ghz 2.4896, f_1200ff_ghz 2.4373, span_pct 9.0917, step_min_mhz 52.296, c_fixed_pf 1.1659, div_err_pct 0.0018154
   * - tt_wcs_1p08V_85C
     - span met (8.70158), monotonic met (48.9889), fixed_capacitance met (1.27024), division_tuning met (0.00930881)
     - f_800ff_ghz 2.5907, f_900ff_ghz 2.5313, f_1000ff_ghz 2.4757, f_1100ff_ghz 2.4236, f_1200ff_ghz 2.3747, span_pct 8.7016, step_min_mhz 48.989, c_fixed_pf 1.2702, div_err_pct 0.0093088

