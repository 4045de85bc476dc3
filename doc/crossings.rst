Crossings
=========

The three corners of the specification join slow devices with low supply and cold, and fast
devices with high supply and heat. We also run every bench that carries a whole-circuit row, and
each drawn block's own bench, at fifteen other crossings of process, supply, temperature and
passives, skewed devices among them, to find a case that the three corners hide. These runs are
outside CI.

The record below comes from ``make crossings`` (``JOBS=8``) in a fresh clone of commit 469ea40,
whose circuit is the one that CI signed off, with the drawn coil's ladder in the top level. Each
run is ``signoff sim signoff/crossings/ilona_crossings.toml BENCH --corner CORNER --samples 0``,
so no mismatch was drawn. The 195 runs took 52 minutes on 8 cores.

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
``fs_wcs_1p32V_m40C``  fs       1.32  -40    wcs        wcs
``sf_wcs_1p32V_m40C``  sf       1.32  -40    wcs        wcs
``fs_bcs_1p08V_85C``   fs       1.08  85     bcs        bcs
``sf_bcs_1p08V_85C``   sf       1.08  85     bcs        bcs
``tt_wcs_1p08V_85C``   tt       1.08  85     wcs        wcs
=====================  =======  ====  =====  =========  ==========

Findings
--------

Every run finished. At every crossing every row that its bench carries was met, with one
exception, function_typ. The specification holds function_typ at the typical corner alone. Code 0
at 1.0 pF lies at 2.5462 GHz at ``ss_bcs_1p08V_m40C``, 2.5515 GHz at ``sf_bcs_1p32V_85C`` and
2.5555 GHz at ``sf_bcs_1p08V_85C``, above 2.53 GHz, because bcs capacitors take 10% off the
array's fixed pair. ``trim`` brings each into the band, to 2.4289, 2.4314 and 2.4257 GHz at codes
12, 12 and 13 of 15, so trim has 2 LSB to spare at the fastest crossing.

The four crossings with skewed devices at 1.32 V, -40 C, wcs and at 1.08 V, 85 C, bcs are new to
the record (design review, M1). The first holds the frequency plan's tightest case: with the
drawn coil in and the array's fixed pair cut for it, code 0 at 1.0 pF is 2.4413 GHz and the fixed
capacitance 1.3535 pF at ``fs_wcs_1p32V_m40C``. At ``sf_bcs_1p08V_85C`` the buffer's small-signal
deck lost its operating point in an earlier run of this record, before the deck's load was
changed (design review, M10); it measures 63.9 degrees now.

The worst figure of each quantity that the frequency plan and the margins are held to:

=======================================  ==============  =====================  ============
Quantity                                 Target          Worst                  Crossing
=======================================  ==============  =====================  ============
Code 0 at 1.0 pF (``main.f_ghz``)        at least 2.43   2.4413 GHz             fs_wcs_1p32V_m40C
Fixed capacitance (``tuning``)           at most 1.4     1.3535 pF              fs_wcs_1p32V_m40C
Span (``tuning``)                        at least 8      8.36%                  fs_wcs_1p32V_m40C
Start-up margin (``margin``)             at least 2      2.193                  sf_bcs_1p08V_85C
Pushing (``pushing``)                    at most 80      45.0 MHz/V             ss_bcs_1p08V_m40C
``tail_ratio`` (``main``)                at least 0.9    0.912                  ss_bcs_1p08V_m40C
Trimmed frequency (``trim``)             2.33 to 2.53    2.4234 to 2.4351 GHz   sf_wcs_1p32V_m40C, ff_wcs_1p32V_85C
Start-up (``startup``)                   at most 150     32.6 ns                ss_1p08V_85C
Amplitude (``startup``)                  at least 300    581 mV                 ff_1p08V_85C
Model against transistors (``model``)    at most 1.5     1.22%                  ff_1p32V_m40C
=======================================  ==============  =====================  ============

The closest cases that are met are these:

* The array's LSB step is 18.06 fF at ``ss_bcs_1p08V_m40C``, against the project's floor of 18 fF.
  It follows the MIM capacitance, so it is least wherever the capacitors are at their best case.
* ``tail_ratio`` is 0.912 at ``ss_bcs_1p08V_m40C``.
* The tail delivers 1.21 times its programmed current at ``ff_wcs_1p32V_85C``, where the whole
  circuit draws 6.91 mA (the supply-current row holds 7 mA at the typical corner).
* The buffer divides from 180 mV at ``ss_bcs_1p08V_m40C``, against 300 mV.
* The largest gate voltage is 1.35 V at ``ss_1p32V_m40C`` (limit 1.65 V), and the buffer's least
  phase margin is 62.2 degrees at ``sf_wcs_1p08V_m40C``.
* The coil's own capacitance across the tank, from the ``margin`` bench's sine drive of the coil
  alone, is 22.9 fF with bcs passives and 27.8 fF with wcs passives.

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
     - 2.5183
     - 2.4298
     - 1.1948
     - 9.0235
     - 2.4162
     - 16.663
     - 1.0621
     - 22.66
     - 581.37
     - 40
     - 0.47046
   * - ff_1p32V_m40C
     - 2.4946
     - 2.4278
     - 1.2538
     - 8.7622
     - 5.296
     - 32.81
     - 1.0511
     - 16.359
     - 806.33
     - 40
     - 1.2186
   * - ff_wcs_1p32V_85C
     - 2.447
     - 2.4351
     - 1.3223
     - 8.5361
     - 2.4655
     - 18.28
     - 1.2104
     - 30.897
     - 615.38
     - 40
     - 0.56057
   * - fs_bcs_1p08V_85C
     - 2.5263
     - 2.4282
     - 1.1819
     - 9.0413
     - 2.4636
     - 19.481
     - 0.9992
     - 20.638
     - 637.55
     - 75
     - 0.49019
   * - fs_bcs_1p32V_85C
     - 2.522
     - 2.4333
     - 1.1893
     - 9.0057
     - 2.536
     - 19.481
     - 1.0449
     - 20.633
     - 656.66
     - 40
     - 0.51739
   * - fs_wcs_1p08V_m40C
     - 2.4498
     - 2.4266
     - 1.337
     - 8.4316
     - 4.8306
     - 37.953
     - 0.96658
     - 21.509
     - 849.01
     - 75
     - 1.0849
   * - fs_wcs_1p32V_m40C
     - 2.4413
     - 2.4298
     - 1.3535
     - 8.3597
     - 5.0343
     - 37.953
     - 1.0378
     - 21.947
     - 874.92
     - 40
     - 1.2054
   * - sf_bcs_1p08V_85C
     - 2.5555 (exit 1)
     - 2.4257
     - 1.1328
     - 9.2634
     - 2.1928
     - 17.563
     - 1.0321 (exit 1)
     - 27.403
     - 599.2
     - 75
     - 0.44448
   * - sf_bcs_1p32V_85C
     - 2.5515 (exit 1)
     - 2.4314
     - 1.1394
     - 9.2127
     - 2.2721
     - 17.563
     - 1.0738 (exit 1)
     - 26.521
     - 619.75
     - 40
     - 0.47049
   * - sf_wcs_1p08V_m40C
     - 2.4784
     - 2.4308
     - 1.2838
     - 8.6111
     - 4.4994
     - 34.84
     - 1.0017
     - 24.575
     - 822.84
     - 75
     - 1.0105
   * - sf_wcs_1p32V_m40C
     - 2.4709
     - 2.4234
     - 1.2978
     - 8.5654
     - 4.7083
     - 34.84
     - 1.067
     - 24.28
     - 847.73
     - 40
     - 1.116
   * - ss_1p08V_85C
     - 2.4969
     - 2.4242
     - 1.2333
     - 8.8196
     - 2.2214
     - 22.892
     - 1.0001
     - 32.647
     - 649.6
     - 110
     - 0.43752
   * - ss_1p32V_m40C
     - 2.4745
     - 2.4269
     - 1.2917
     - 8.5677
     - 4.8535
     - 44.094
     - 1.0185
     - 22.64
     - 917.11
     - 40
     - 1.0841
   * - ss_bcs_1p08V_m40C
     - 2.5462 (exit 1)
     - 2.4289
     - 1.1646
     - 9.0931
     - 4.9214
     - 44.996
     - 0.91156 (exit 1)
     - 16.197
     - 891.94
     - 180
     - 0.95132
   * - tt_wcs_1p08V_85C
     - 2.4767
     - 2.4284
     - 1.2685
     - 8.7071
     - 2.2681
     - 18.719
     - 1.0601
     - 32.483
     - 616.82
     - 75
     - 0.46373

``array``
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - lsb met (18.23523), q_full_code met (90.33034)
     - c_code0_ff 545.84, lsb_ff 18.235, c_code15_ff 823.25, step_min_ff 18.235, step_max_ff 19.344, q_code0 362.1, q_code15 90.33, rp_code0_ohm 43992, rp_code15_ohm 7276.3, q_bit0 34.676, q_bit1 34.841, q_bit2 36.118, q_bit3 37.255
   * - ff_1p32V_m40C
     - lsb met (18.36149), q_full_code met (128.8461)
     - c_code0_ff 545.09, lsb_ff 18.361, c_code15_ff 823.03, step_min_ff 18.361, step_max_ff 19.098, q_code0 341.45, q_code15 128.85, rp_code0_ohm 41540, rp_code15_ohm 10382, q_bit0 68.292, q_bit1 56.087, q_bit2 56.351, q_bit3 58.234
   * - ff_wcs_1p32V_85C
     - lsb met (23.22464), q_full_code met (91.1714)
     - c_code0_ff 644.71, lsb_ff 23.225, c_code15_ff 996.79, step_min_ff 23.225, step_max_ff 24.306, q_code0 479.55, q_code15 91.171, rp_code0_ohm 49326, rp_code15_ohm 6065.5, q_bit0 30.955, q_bit1 33.79, q_bit2 36.481, q_bit3 38.413
   * - fs_bcs_1p08V_85C
     - lsb met (18.20007), q_full_code met (89.37512)
     - c_code0_ff 546.02, lsb_ff 18.2, c_code15_ff 823.25, step_min_ff 18.199, step_max_ff 19.401, q_code0 364.46, q_code15 89.375, rp_code0_ohm 44263, rp_code15_ohm 7199.4, q_bit0 33.593, q_bit1 34.3, q_bit2 35.659, q_bit3 36.771
   * - fs_bcs_1p32V_85C
     - lsb met (18.32139), q_full_code met (107.8442)
     - c_code0_ff 545.61, lsb_ff 18.321, c_code15_ff 823.33, step_min_ff 18.321, step_max_ff 19.162, q_code0 346.93, q_code15 107.84, rp_code0_ohm 42166, rp_code15_ohm 8686.3, q_bit0 48.473, q_bit1 43.953, q_bit2 44.866, q_bit3 46.394
   * - fs_wcs_1p08V_m40C
     - lsb met (23.08424), q_full_code met (88.71742)
     - c_code0_ff 644.89, lsb_ff 23.084, c_code15_ff 996.36, step_min_ff 23.083, step_max_ff 24.56, q_code0 434.57, q_code15 88.717, rp_code0_ohm 44687, rp_code15_ohm 5904.8, q_bit0 30.37, q_bit1 33.665, q_bit2 35.967, q_bit3 37.387
   * - fs_wcs_1p32V_m40C
     - lsb met (23.22649), q_full_code met (111.2415)
     - c_code0_ff 644.44, lsb_ff 23.226, c_code15_ff 996.47, step_min_ff 23.226, step_max_ff 24.294, q_code0 477.64, q_code15 111.24, rp_code0_ohm 49151, rp_code15_ohm 7403.1, q_bit0 38.531, q_bit1 42.137, q_bit2 45.893, q_bit3 48.65
   * - sf_bcs_1p08V_85C
     - lsb met (18.12334), q_full_code met (85.82137)
     - c_code0_ff 546.48, lsb_ff 18.123, c_code15_ff 823.23, step_min_ff 18.121, step_max_ff 19.504, q_code0 367.28, q_code15 85.821, rp_code0_ohm 44568, rp_code15_ohm 6913.2, q_bit0 31.035, q_bit1 32.555, q_bit2 33.985, q_bit3 35.004
   * - sf_bcs_1p32V_85C
     - lsb met (18.27287), q_full_code met (107.4444)
     - c_code0_ff 545.99, lsb_ff 18.273, c_code15_ff 823.34, step_min_ff 18.273, step_max_ff 19.216, q_code0 350.84, q_code15 107.44, rp_code0_ohm 42611, rp_code15_ohm 8654, q_bit0 46.595, q_bit1 43.459, q_bit2 44.603, q_bit3 46.137
   * - sf_wcs_1p08V_m40C
     - lsb met (23.00929), q_full_code met (84.30697)
     - c_code0_ff 645.31, lsb_ff 23.009, c_code15_ff 996.33, step_min_ff 23.008, step_max_ff 24.655, q_code0 414.18, q_code15 84.307, rp_code0_ohm 42563, rp_code15_ohm 5611.3, q_bit0 29.055, q_bit1 32.18, q_bit2 34.162, q_bit3 35.315
   * - sf_wcs_1p32V_m40C
     - lsb met (23.17863), q_full_code met (110.7713)
     - c_code0_ff 644.8, lsb_ff 23.179, c_code15_ff 996.48, step_min_ff 23.179, step_max_ff 24.35, q_code0 469.88, q_code15 110.77, rp_code0_ohm 48325, rp_code15_ohm 7371.7, q_bit0 38.193, q_bit1 42.086, q_bit2 45.813, q_bit3 48.461
   * - ss_1p08V_85C
     - lsb met (22.98048), q_full_code met (70.42013)
     - c_code0_ff 645.9, lsb_ff 22.98, c_code15_ff 996.61, step_min_ff 22.98, step_max_ff 24.656, q_code0 413.93, q_code15 70.42, rp_code0_ohm 42498, rp_code15_ohm 4685.8, q_bit0 23.851, q_bit1 26.292, q_bit2 27.816, q_bit3 28.718
   * - ss_1p32V_m40C
     - lsb met (23.15234), q_full_code met (109.8591)
     - c_code0_ff 645, lsb_ff 23.152, c_code15_ff 996.48, step_min_ff 23.152, step_max_ff 24.378, q_code0 465.33, q_code15 109.86, rp_code0_ohm 47842, rp_code15_ohm 7311, q_bit0 37.806, q_bit1 41.793, q_bit2 45.453, q_bit3 48.009
   * - ss_bcs_1p08V_m40C
     - lsb met (18.0641), q_full_code met (96.52108)
     - c_code0_ff 546.46, lsb_ff 18.064, c_code15_ff 822.95, step_min_ff 18.061, step_max_ff 19.609, q_code0 370.72, q_code15 96.521, rp_code0_ohm 44988, rp_code15_ohm 7777.8, q_bit0 34.95, q_bit1 37.373, q_bit2 39.127, q_bit3 40.234
   * - tt_wcs_1p08V_85C
     - lsb met (23.05797), q_full_code met (74.52277)
     - c_code0_ff 645.41, lsb_ff 23.058, c_code15_ff 996.65, step_min_ff 23.058, step_max_ff 24.575, q_code0 433.03, q_code15 74.523, rp_code0_ohm 44493, rp_code15_ohm 4958.6, q_bit0 25.132, q_bit1 27.737, q_bit2 29.497, q_bit3 30.585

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
   * - fs_bcs_1p08V_85C
     - buffer_stability met (65.6), buffer_sensitivity met (75)
     - pm_xrfb_deg 109.87, pm_xrfb2_deg 65.6, pm_deg 65.6, min_amp_mv 75, cin_ff 31.07, buf_dc_ua 800.6, buf_idd_ua 921.7, div_idd_ua 93.4
   * - fs_bcs_1p32V_85C
     - buffer_stability met (66.97), buffer_sensitivity met (40)
     - pm_xrfb_deg 106.5, pm_xrfb2_deg 66.97, pm_deg 66.97, min_amp_mv 40, cin_ff 32.7, buf_dc_ua 1241.6, buf_idd_ua 1257.6, div_idd_ua 114.4
   * - fs_wcs_1p08V_m40C
     - buffer_stability met (65.18), buffer_sensitivity met (75)
     - pm_xrfb_deg 106.55, pm_xrfb2_deg 65.18, pm_deg 65.18, min_amp_mv 75, cin_ff 33.99, buf_dc_ua 604.6, buf_idd_ua 805.9, div_idd_ua 97.9
   * - fs_wcs_1p32V_m40C
     - buffer_stability met (65.31), buffer_sensitivity met (40)
     - pm_xrfb_deg 103.41, pm_xrfb2_deg 65.31, pm_deg 65.31, min_amp_mv 40, cin_ff 36.14, buf_dc_ua 991.8, buf_idd_ua 1101.5, div_idd_ua 119.7
   * - sf_bcs_1p08V_85C
     - buffer_stability met (63.88), buffer_sensitivity met (75)
     - pm_xrfb_deg 110.9, pm_xrfb2_deg 63.88, pm_deg 63.88, min_amp_mv 75, cin_ff 30.16, buf_dc_ua 732.9, buf_idd_ua 872.2, div_idd_ua 91.9
   * - sf_bcs_1p32V_85C
     - buffer_stability met (65.59), buffer_sensitivity met (40)
     - pm_xrfb_deg 107.13, pm_xrfb2_deg 65.59, pm_deg 65.59, min_amp_mv 40, cin_ff 31.81, buf_dc_ua 1170.1, buf_idd_ua 1209.8, div_idd_ua 113.7
   * - sf_wcs_1p08V_m40C
     - buffer_stability met (62.16), buffer_sensitivity met (75)
     - pm_xrfb_deg 107.35, pm_xrfb2_deg 62.16, pm_deg 62.16, min_amp_mv 75, cin_ff 32.98, buf_dc_ua 549, buf_idd_ua 768.1, div_idd_ua 96.8
   * - sf_wcs_1p32V_m40C
     - buffer_stability met (64.13), buffer_sensitivity met (40)
     - pm_xrfb_deg 103.82, pm_xrfb2_deg 64.13, pm_deg 64.13, min_amp_mv 40, cin_ff 35.16, buf_dc_ua 932.1, buf_idd_ua 1066, div_idd_ua 118.6
   * - ss_1p08V_85C
     - buffer_stability met (65.78), buffer_sensitivity met (110)
     - pm_xrfb_deg 109.69, pm_xrfb2_deg 65.78, pm_deg 65.78, min_amp_mv 110, cin_ff 31.37, buf_dc_ua 575.8, buf_idd_ua 740.5, div_idd_ua 92.6
   * - ss_1p32V_m40C
     - buffer_stability met (64.53), buffer_sensitivity met (40)
     - pm_xrfb_deg 103.98, pm_xrfb2_deg 64.53, pm_deg 64.53, min_amp_mv 40, cin_ff 34.71, buf_dc_ua 836.8, buf_idd_ua 1034.5, div_idd_ua 116.6
   * - ss_bcs_1p08V_m40C
     - buffer_stability met (69.93), buffer_sensitivity met (180)
     - pm_xrfb_deg 109.21, pm_xrfb2_deg 69.93, pm_deg 69.93, min_amp_mv 180, cin_ff 30.82, buf_dc_ua 571.6, buf_idd_ua 808.8, div_idd_ua 91.3
   * - tt_wcs_1p08V_85C
     - buffer_stability met (65.37), buffer_sensitivity met (75)
     - pm_xrfb_deg 108.94, pm_xrfb2_deg 65.37, pm_deg 65.37, min_amp_mv 75, cin_ff 32.24, buf_dc_ua 673.7, buf_idd_ua 804.4, div_idd_ua 96.1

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
     - f_ghz 2.2855, f_tank_ghz 2.2854, div_err_pct 0.0015681, amp_mv 578.55, idd_ma 5.9992
   * - ff_1p32V_m40C
     - none
     - f_ghz 2.2705, f_tank_ghz 2.2705, div_err_pct 0.00036648, amp_mv 804.24, idd_ma 6.5611
   * - ff_wcs_1p32V_85C
     - none
     - f_ghz 2.2024, f_tank_ghz 2.2024, div_err_pct 0.0026911, amp_mv 611.76, idd_ma 6.8677
   * - fs_bcs_1p08V_85C
     - none
     - f_ghz 2.2927, f_tank_ghz 2.2927, div_err_pct 0.0010746, amp_mv 635.05, idd_ma 5.7139
   * - fs_bcs_1p32V_85C
     - none
     - f_ghz 2.2891, f_tank_ghz 2.2891, div_err_pct 0.0024597, amp_mv 654.39, idd_ma 6.4991
   * - fs_wcs_1p08V_m40C
     - none
     - f_ghz 2.2094, f_tank_ghz 2.2097, div_err_pct 0.021006, amp_mv 845.31, idd_ma 5.4131
   * - fs_wcs_1p32V_m40C
     - none
     - f_ghz 2.2029, f_tank_ghz 2.2031, div_err_pct 0.012758, amp_mv 871.72, idd_ma 6.1744
   * - sf_bcs_1p08V_85C
     - none
     - f_ghz 2.3138, f_tank_ghz 2.3138, div_err_pct 0.0081069, amp_mv 590.87, idd_ma 5.7412
   * - sf_bcs_1p32V_85C
     - none
     - f_ghz 2.3107, f_tank_ghz 2.3105, div_err_pct 0.009304, amp_mv 612.01, idd_ma 6.5214
   * - sf_wcs_1p08V_m40C
     - none
     - f_ghz 2.2309, f_tank_ghz 2.2312, div_err_pct 0.0059855, amp_mv 811.68, idd_ma 5.4811
   * - sf_wcs_1p32V_m40C
     - none
     - f_ghz 2.2248, f_tank_ghz 2.225, div_err_pct 0.0059682, amp_mv 837.18, idd_ma 6.2361
   * - ss_1p08V_85C
     - none
     - f_ghz 2.2408, f_tank_ghz 2.2408, div_err_pct 0.0089413, amp_mv 640.55, idd_ma 5.3993
   * - ss_1p32V_m40C
     - none
     - f_ghz 2.228, f_tank_ghz 2.2282, div_err_pct 0.014474, amp_mv 908.69, idd_ma 6.0297
   * - ss_bcs_1p08V_m40C
     - none
     - f_ghz 2.3109, f_tank_ghz 2.311, div_err_pct 8.8273e-06, amp_mv 886.54, idd_ma 5.3186
   * - tt_wcs_1p08V_85C
     - none
     - f_ghz 2.2255, f_tank_ghz 2.2255, div_err_pct 0.0028225, amp_mv 609.68, idd_ma 5.6949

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
   * - fs_bcs_1p08V_85C
     - gm_negative_conductance met (-12.5198)
     - vtail_mv 796.1, vcm_mv 420.08, g_diff_ms -12.52, b_diff_ms 7.7942
   * - fs_bcs_1p32V_85C
     - gm_negative_conductance met (-12.5198)
     - vtail_mv 796.1, vcm_mv 420.08, g_diff_ms -12.52, b_diff_ms 7.7942
   * - fs_wcs_1p08V_m40C
     - gm_negative_conductance met (-16.4404)
     - vtail_mv 837.59, vcm_mv 470.77, g_diff_ms -16.44, b_diff_ms 8.0625
   * - fs_wcs_1p32V_m40C
     - gm_negative_conductance met (-16.4404)
     - vtail_mv 837.59, vcm_mv 470.77, g_diff_ms -16.44, b_diff_ms 8.0625
   * - sf_bcs_1p08V_85C
     - gm_negative_conductance met (-11.7846)
     - vtail_mv 735.66, vcm_mv 470.21, g_diff_ms -11.785, b_diff_ms 7.7258
   * - sf_bcs_1p32V_85C
     - gm_negative_conductance met (-11.7846)
     - vtail_mv 735.66, vcm_mv 470.21, g_diff_ms -11.785, b_diff_ms 7.7258
   * - sf_wcs_1p08V_m40C
     - gm_negative_conductance met (-15.7177)
     - vtail_mv 782.12, vcm_mv 520.02, g_diff_ms -15.718, b_diff_ms 8.001
   * - sf_wcs_1p32V_m40C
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
     - function_typ met (2.51826), supply_current met (6.01799), device_stress met (0.9941289), tail_headroom met (361.5417), tail_ratio met (1.062122)
     - tail_v 0.71846, core_supply_a -0.0039958, ibias_v 0.61403, tail_vsd_mv 361.54, tail_ratio 1.0621, vstress_max_v 0.99413, f_ghz 2.5183, f_tank_ghz 2.5183, div_err_pct 0.00058596, amp_mv 639.59, idd_ma 6.018
   * - ff_1p32V_m40C
     - function_typ met (2.49457), supply_current met (6.59913), device_stress met (1.277395), tail_headroom met (518.9543), tail_ratio met (1.051101)
     - tail_v 0.80105, core_supply_a -0.0039623, ibias_v 0.81721, tail_vsd_mv 518.95, tail_ratio 1.0511, vstress_max_v 1.2774, f_ghz 2.4946, f_tank_ghz 2.4946, div_err_pct 0.0057218, amp_mv 842.44, idd_ma 6.5991
   * - ff_wcs_1p32V_85C
     - function_typ met (2.44695), supply_current met (6.90722), device_stress met (1.23007), tail_headroom met (562.8399), tail_ratio met (1.210376)
     - tail_v 0.75716, core_supply_a -0.0045454, ibias_v 0.84267, tail_vsd_mv 562.84, tail_ratio 1.2104, vstress_max_v 1.2301, f_ghz 2.447, f_tank_ghz 2.447, div_err_pct 0.0077678, amp_mv 683.41, idd_ma 6.9072
   * - fs_bcs_1p08V_85C
     - function_typ met (2.52628), supply_current met (5.72146), device_stress met (1.07413), tail_headroom met (285.2334), tail_ratio met (0.9992014)
     - tail_v 0.79477, core_supply_a -0.003764, ibias_v 0.5425, tail_vsd_mv 285.23, tail_ratio 0.9992, vstress_max_v 1.0741, f_ghz 2.5263, f_tank_ghz 2.5263, div_err_pct 0.0038382, amp_mv 704.6, idd_ma 5.7215
   * - fs_bcs_1p32V_85C
     - function_typ met (2.52201), supply_current met (6.53346), device_stress met (1.231598), tail_headroom met (513.0542), tail_ratio met (1.044919)
     - tail_v 0.80695, core_supply_a -0.0039386, ibias_v 0.78226, tail_vsd_mv 513.05, tail_ratio 1.0449, vstress_max_v 1.2316, f_ghz 2.522, f_tank_ghz 2.522, div_err_pct 0.0011235, amp_mv 722.82, idd_ma 6.5335
   * - fs_wcs_1p08V_m40C
     - function_typ met (2.44978), supply_current met (5.39759), device_stress met (1.2373), tail_headroom met (213.3648), tail_ratio met (0.9665766)
     - tail_v 0.86664, core_supply_a -0.003644, ibias_v 0.5056, tail_vsd_mv 213.36, tail_ratio 0.96658, vstress_max_v 1.2373, f_ghz 2.4498, f_tank_ghz 2.4501, div_err_pct 0.022723, amp_mv 900.89, idd_ma 5.3976
   * - fs_wcs_1p32V_m40C
     - function_typ met (2.44128), supply_current met (6.20578), device_stress met (1.293664), tail_headroom met (434.3588), tail_ratio met (1.037823)
     - tail_v 0.88564, core_supply_a -0.0039114, ibias_v 0.7454, tail_vsd_mv 434.36, tail_ratio 1.0378, vstress_max_v 1.2937, f_ghz 2.4413, f_tank_ghz 2.4415, div_err_pct 0.019231, amp_mv 926.63, idd_ma 6.2058
   * - sf_bcs_1p08V_85C
     - function_typ missed (2.55551), supply_current met (5.75958), device_stress met (1.046838), tail_headroom met (321.2599), tail_ratio met (1.03205) (exit 1)
     - tail_v 0.75874, core_supply_a -0.0038854, ibias_v 0.59037, tail_vsd_mv 321.26, tail_ratio 1.0321, vstress_max_v 1.0468, f_ghz 2.5555, f_tank_ghz 2.5555, div_err_pct 0.0066281, amp_mv 663.4, idd_ma 5.7596
   * - sf_bcs_1p32V_85C
     - function_typ missed (2.55151), supply_current met (6.56322), device_stress met (1.214582), tail_headroom met (551.1696), tail_ratio met (1.073775) (exit 1)
     - tail_v 0.76883, core_supply_a -0.0040456, ibias_v 0.83011, tail_vsd_mv 551.17, tail_ratio 1.0738, vstress_max_v 1.2146, f_ghz 2.5515, f_tank_ghz 2.5517, div_err_pct 0.0049953, amp_mv 681.73, idd_ma 6.5632
   * - sf_wcs_1p08V_m40C
     - function_typ met (2.4784), supply_current met (5.47363), device_stress met (1.225229), tail_headroom met (242.953), tail_ratio met (1.001677)
     - tail_v 0.83705, core_supply_a -0.0037733, ibias_v 0.55115, tail_vsd_mv 242.95, tail_ratio 1.0017, vstress_max_v 1.2252, f_ghz 2.4784, f_tank_ghz 2.4788, div_err_pct 0.0078686, amp_mv 866.66, idd_ma 5.4736
   * - sf_wcs_1p32V_m40C
     - function_typ met (2.47088), supply_current met (6.27203), device_stress met (1.290516), tail_headroom met (467.5559), tail_ratio met (1.067009)
     - tail_v 0.85244, core_supply_a -0.0040196, ibias_v 0.79094, tail_vsd_mv 467.56, tail_ratio 1.067, vstress_max_v 1.2905, f_ghz 2.4709, f_tank_ghz 2.4711, div_err_pct 0.011508, amp_mv 889.51, idd_ma 6.272
   * - ss_1p08V_85C
     - function_typ met (2.49689), supply_current met (5.39325), device_stress met (1.17145), tail_headroom met (240.0553), tail_ratio met (1.000138)
     - tail_v 0.83994, core_supply_a -0.0037666, ibias_v 0.51582, tail_vsd_mv 240.06, tail_ratio 1.0001, vstress_max_v 1.1714, f_ghz 2.4969, f_tank_ghz 2.4968, div_err_pct 0.010619, amp_mv 734.2, idd_ma 5.3933
   * - ss_1p32V_m40C
     - function_typ met (2.47446), supply_current met (6.05546), device_stress met (1.350205), tail_headroom met (392.7458), tail_ratio met (1.018479)
     - tail_v 0.92725, core_supply_a -0.0038401, ibias_v 0.72306, tail_vsd_mv 392.75, tail_ratio 1.0185, vstress_max_v 1.3502, f_ghz 2.4745, f_tank_ghz 2.4748, div_err_pct 0.020651, amp_mv 968.15, idd_ma 6.0555
   * - ss_bcs_1p08V_m40C
     - function_typ missed (2.5462), supply_current met (5.28571), device_stress met (1.301937), tail_headroom met (178.6642), tail_ratio met (0.9115566) (exit 1)
     - tail_v 0.90134, core_supply_a -0.0034428, ibias_v 0.48497, tail_vsd_mv 178.66, tail_ratio 0.91156, vstress_max_v 1.3019, f_ghz 2.5462, f_tank_ghz 2.5464, div_err_pct 0.00080567, amp_mv 935.97, idd_ma 5.2857
   * - tt_wcs_1p08V_85C
     - function_typ met (2.47673), supply_current met (5.70268), device_stress met (1.085704), tail_headroom met (292.6656), tail_ratio met (1.060088)
     - tail_v 0.78733, core_supply_a -0.0039867, ibias_v 0.56086, tail_vsd_mv 292.67, tail_ratio 1.0601, vstress_max_v 1.0857, f_ghz 2.4767, f_tank_ghz 2.4769, div_err_pct 0.0085517, amp_mv 693.2, idd_ma 5.7027

``margin``
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - startup_margin met (2.41618)
     - c_coil_ff 22.85, g_neg_ms 12.418, i_lim_ma 2.1261, c_fixed_pf 1.1514, startup_margin 2.4162
   * - ff_1p32V_m40C
     - startup_margin met (5.29595)
     - c_coil_ff 22.89, g_neg_ms 16.882, i_lim_ma 1.69, c_fixed_pf 1.1809, startup_margin 5.296
   * - ff_wcs_1p32V_85C
     - startup_margin met (2.46549)
     - c_coil_ff 27.74, g_neg_ms 13.749, i_lim_ma 2.3966, c_fixed_pf 1.2687, startup_margin 2.4655
   * - fs_bcs_1p08V_85C
     - startup_margin met (2.46361)
     - c_coil_ff 22.85, g_neg_ms 12.588, i_lim_ma 2.3236, c_fixed_pf 1.1378, startup_margin 2.4636
   * - fs_bcs_1p32V_85C
     - startup_margin met (2.53597)
     - c_coil_ff 22.85, g_neg_ms 12.925, i_lim_ma 2.3967, c_fixed_pf 1.1441, startup_margin 2.536
   * - fs_wcs_1p08V_m40C
     - startup_margin met (4.83057)
     - c_coil_ff 27.78, g_neg_ms 16.776, i_lim_ma 1.8901, c_fixed_pf 1.2621, startup_margin 4.8306
   * - fs_wcs_1p32V_m40C
     - startup_margin met (5.03435)
     - c_coil_ff 27.78, g_neg_ms 17.367, i_lim_ma 1.9569, c_fixed_pf 1.2732, startup_margin 5.0343
   * - sf_bcs_1p08V_85C
     - startup_margin met (2.19278)
     - c_coil_ff 22.85, g_neg_ms 11.186, i_lim_ma 2.1005, c_fixed_pf 1.0914, startup_margin 2.1928
   * - sf_bcs_1p32V_85C
     - startup_margin met (2.27206)
     - c_coil_ff 22.85, g_neg_ms 11.547, i_lim_ma 2.1621, c_fixed_pf 1.0967, startup_margin 2.2721
   * - sf_wcs_1p08V_m40C
     - startup_margin met (4.49941)
     - c_coil_ff 27.78, g_neg_ms 15.637, i_lim_ma 1.7372, c_fixed_pf 1.2132, startup_margin 4.4994
   * - sf_wcs_1p32V_m40C
     - startup_margin met (4.70828)
     - c_coil_ff 27.78, g_neg_ms 16.211, i_lim_ma 1.7933, c_fixed_pf 1.2228, startup_margin 4.7083
   * - ss_1p08V_85C
     - startup_margin met (2.22142)
     - c_coil_ff 27.74, g_neg_ms 12.29, i_lim_ma 2.4586, c_fixed_pf 1.1859, startup_margin 2.2214
   * - ss_1p32V_m40C
     - startup_margin met (4.85346)
     - c_coil_ff 27.78, g_neg_ms 16.638, i_lim_ma 1.9678, c_fixed_pf 1.218, startup_margin 4.8535
   * - ss_bcs_1p08V_m40C
     - startup_margin met (4.92136)
     - c_coil_ff 22.89, g_neg_ms 15.596, i_lim_ma 1.7959, c_fixed_pf 1.1039, startup_margin 4.9214
   * - tt_wcs_1p08V_85C
     - startup_margin met (2.26815)
     - c_coil_ff 27.74, g_neg_ms 12.599, i_lim_ma 2.3639, c_fixed_pf 1.2195, startup_margin 2.2681

``model``
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - model met (0.470462), model_step met (0.00800821)
     - c_coil_ff 22.85, g_neg_ms 12.418, i_lim_ma 2.1261, c_fixed_pf 1.1514, startup_margin 2.4162, err_pct 0.47046, step_err_pct 0.0080082
   * - ff_1p32V_m40C
     - model met (1.21857), model_step met (0.0079534)
     - c_coil_ff 22.89, g_neg_ms 16.882, i_lim_ma 1.69, c_fixed_pf 1.1809, startup_margin 5.296, err_pct 1.2186, step_err_pct 0.0079534
   * - ff_wcs_1p32V_85C
     - model met (0.56057), model_step met (0.00756693)
     - c_coil_ff 27.74, g_neg_ms 13.749, i_lim_ma 2.3966, c_fixed_pf 1.2687, startup_margin 2.4655, err_pct 0.56057, step_err_pct 0.0075669
   * - fs_bcs_1p08V_85C
     - model met (0.490186), model_step met (0.00805863)
     - c_coil_ff 22.85, g_neg_ms 12.588, i_lim_ma 2.3236, c_fixed_pf 1.1378, startup_margin 2.4636, err_pct 0.49019, step_err_pct 0.0080586
   * - fs_bcs_1p32V_85C
     - model met (0.517386), model_step met (0.00803042)
     - c_coil_ff 22.85, g_neg_ms 12.925, i_lim_ma 2.3967, c_fixed_pf 1.1441, startup_margin 2.536, err_pct 0.51739, step_err_pct 0.0080304
   * - fs_wcs_1p08V_m40C
     - model met (1.08492), model_step met (0.00764456)
     - c_coil_ff 27.78, g_neg_ms 16.776, i_lim_ma 1.8901, c_fixed_pf 1.2621, startup_margin 4.8306, err_pct 1.0849, step_err_pct 0.0076446
   * - fs_wcs_1p32V_m40C
     - model met (1.20538), model_step met (0.00761251)
     - c_coil_ff 27.78, g_neg_ms 17.367, i_lim_ma 1.9569, c_fixed_pf 1.2732, startup_margin 5.0343, err_pct 1.2054, step_err_pct 0.0076125
   * - sf_bcs_1p08V_85C
     - model met (0.444476), model_step met (0.0082528)
     - c_coil_ff 22.85, g_neg_ms 11.186, i_lim_ma 2.1005, c_fixed_pf 1.0914, startup_margin 2.1928, err_pct 0.44448, step_err_pct 0.0082528
   * - sf_bcs_1p32V_85C
     - model met (0.470494), model_step met (0.00822895)
     - c_coil_ff 22.85, g_neg_ms 11.547, i_lim_ma 2.1621, c_fixed_pf 1.0967, startup_margin 2.2721, err_pct 0.47049, step_err_pct 0.008229
   * - sf_wcs_1p08V_m40C
     - model met (1.01047), model_step met (0.00782885)
     - c_coil_ff 27.78, g_neg_ms 15.637, i_lim_ma 1.7372, c_fixed_pf 1.2132, startup_margin 4.4994, err_pct 1.0105, step_err_pct 0.0078289
   * - sf_wcs_1p32V_m40C
     - model met (1.11597), model_step met (0.00778781)
     - c_coil_ff 27.78, g_neg_ms 16.211, i_lim_ma 1.7933, c_fixed_pf 1.2228, startup_margin 4.7083, err_pct 1.116, step_err_pct 0.0077878
   * - ss_1p08V_85C
     - model met (0.437521), model_step met (0.00786774)
     - c_coil_ff 27.74, g_neg_ms 12.29, i_lim_ma 2.4586, c_fixed_pf 1.1859, startup_margin 2.2214, err_pct 0.43752, step_err_pct 0.0078677
   * - ss_1p32V_m40C
     - model met (1.08411), model_step met (0.00780192)
     - c_coil_ff 27.78, g_neg_ms 16.638, i_lim_ma 1.9678, c_fixed_pf 1.218, startup_margin 4.8535, err_pct 1.0841, step_err_pct 0.0078019
   * - ss_bcs_1p08V_m40C
     - model met (0.951317), model_step met (0.00825142)
     - c_coil_ff 22.89, g_neg_ms 15.596, i_lim_ma 1.7959, c_fixed_pf 1.1039, startup_margin 4.9214, err_pct 0.95132, step_err_pct 0.0082514
   * - tt_wcs_1p08V_85C
     - model met (0.463726), model_step met (0.00774695)
     - c_coil_ff 27.74, g_neg_ms 12.599, i_lim_ma 2.3639, c_fixed_pf 1.2195, startup_margin 2.2681, err_pct 0.46373, step_err_pct 0.0077469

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
   * - fs_bcs_1p08V_85C
     - none
     - ta20 1.5513e-08, tb20 4.7513e-08, ta25 1.2612e-08, tb25 3.8212e-08, ta28 1.1368e-08, tb28 3.4225e-08, idd25 -8.5135e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 85.135
   * - fs_bcs_1p32V_85C
     - none
     - ta20 1.5199e-08, tb20 4.7199e-08, ta25 1.2299e-08, tb25 3.7899e-08, ta28 1.1057e-08, tb28 3.3914e-08, idd25 -0.00010498, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 104.98
   * - fs_wcs_1p08V_m40C
     - none
     - ta20 1.5572e-08, tb20 4.7572e-08, ta25 1.2671e-08, tb25 3.8271e-08, ta28 1.1427e-08, tb28 3.4284e-08, idd25 -8.9752e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 89.752
   * - fs_wcs_1p32V_m40C
     - none
     - ta20 1.5185e-08, tb20 4.7185e-08, ta25 1.2285e-08, tb25 3.7885e-08, ta28 1.1042e-08, tb28 3.3899e-08, idd25 -0.00010939, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 109.39
   * - sf_bcs_1p08V_85C
     - none
     - ta20 1.5477e-08, tb20 4.7477e-08, ta25 1.2577e-08, tb25 3.8176e-08, ta28 1.1332e-08, tb28 3.4189e-08, idd25 -8.4131e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 84.131
   * - sf_bcs_1p32V_85C
     - none
     - ta20 1.3175e-08, tb20 4.5175e-08, ta25 1.0676e-08, tb25 3.6276e-08, ta28 6.7471e-09, tb28 2.9604e-08, idd25 -0.00010433, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 104.33
   * - sf_wcs_1p08V_m40C
     - none
     - ta20 1.5535e-08, tb20 4.7535e-08, ta25 1.2634e-08, tb25 3.8234e-08, ta28 1.1391e-08, tb28 3.4248e-08, idd25 -8.8053e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 88.053
   * - sf_wcs_1p32V_m40C
     - none
     - ta20 1.5163e-08, tb20 4.7163e-08, ta25 1.2263e-08, tb25 3.7863e-08, ta28 1.1021e-08, tb28 3.3878e-08, idd25 -0.00010823, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 108.23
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
     - pushing met (16.6627), division_pushing met (0.000320886)
     - f_vdd_ghz 2.6397, push_mhz_per_v 16.663, div_err_pct 0.00032089
   * - ff_1p32V_m40C
     - pushing met (32.8099), division_pushing met (0.0018228)
     - f_vdd_ghz 2.6114, push_mhz_per_v 32.81, div_err_pct 0.0018228
   * - ff_wcs_1p32V_85C
     - pushing met (18.28), division_pushing met (0.000446178)
     - f_vdd_ghz 2.5583, push_mhz_per_v 18.28, div_err_pct 0.00044618
   * - fs_bcs_1p08V_85C
     - pushing met (19.4806), division_pushing met (0.000312142)
     - f_vdd_ghz 2.6484, push_mhz_per_v 19.481, div_err_pct 0.00031214
   * - fs_bcs_1p32V_85C
     - pushing met (19.4806), division_pushing met (0.000291429)
     - f_vdd_ghz 2.6435, push_mhz_per_v 19.481, div_err_pct 0.00029143
   * - fs_wcs_1p08V_m40C
     - pushing met (37.9533), division_pushing met (0.000694128)
     - f_vdd_ghz 2.5599, push_mhz_per_v 37.953, div_err_pct 0.00069413
   * - fs_wcs_1p32V_m40C
     - pushing met (37.9533), division_pushing met (0.0010099)
     - f_vdd_ghz 2.5502, push_mhz_per_v 37.953, div_err_pct 0.0010099
   * - sf_bcs_1p08V_85C
     - pushing met (17.5632), division_pushing met (0.00054953)
     - f_vdd_ghz 2.6813, push_mhz_per_v 17.563, div_err_pct 0.00054953
   * - sf_bcs_1p32V_85C
     - pushing met (17.5632), division_pushing met (0.00054953)
     - f_vdd_ghz 2.6768, push_mhz_per_v 17.563, div_err_pct 0.00054953
   * - sf_wcs_1p08V_m40C
     - pushing met (34.8398), division_pushing met (0.00121431)
     - f_vdd_ghz 2.5907, push_mhz_per_v 34.84, div_err_pct 0.0012143
   * - sf_wcs_1p32V_m40C
     - pushing met (34.8398), division_pushing met (0.00180095)
     - f_vdd_ghz 2.582, push_mhz_per_v 34.84, div_err_pct 0.0018009
   * - ss_1p08V_85C
     - pushing met (22.8925), division_pushing met (0.00104628)
     - f_vdd_ghz 2.6135, push_mhz_per_v 22.892, div_err_pct 0.0010463
   * - ss_1p32V_m40C
     - pushing met (44.0944), division_pushing met (0.00124684)
     - f_vdd_ghz 2.5866, push_mhz_per_v 44.094, div_err_pct 0.0012468
   * - ss_bcs_1p08V_m40C
     - pushing met (44.996), division_pushing met (0.0011308)
     - f_vdd_ghz 2.6697, push_mhz_per_v 44.996, div_err_pct 0.0011308
   * - tt_wcs_1p08V_85C
     - pushing met (18.7188), division_pushing met (0.000587342)
     - f_vdd_ghz 2.5912, push_mhz_per_v 18.719, div_err_pct 0.00058734

``startup``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - startup met (22.6596), amplitude met (581.366), buffer_startup met (12.6537)
     - gate_before 0.61397, gate_after 0.61546, tail_step_mv 1.4882, startup_ns 22.66, clk_ns 12.654, amp_mv 581.37, div_err_pct 0.0066864
   * - ff_1p32V_m40C
     - startup met (16.3593), amplitude met (806.332), buffer_startup met (9.1023)
     - gate_before 0.81696, gate_after 0.82007, tail_step_mv 3.1089, startup_ns 16.359, clk_ns 9.1023, amp_mv 806.33, div_err_pct 0.0066241
   * - ff_wcs_1p32V_85C
     - startup met (30.8968), amplitude met (615.375), buffer_startup met (17.6784)
     - gate_before 0.84248, gate_after 0.84387, tail_step_mv 1.3905, startup_ns 30.897, clk_ns 17.678, amp_mv 615.38, div_err_pct 0.028259
   * - fs_bcs_1p08V_85C
     - startup met (20.6384), amplitude met (637.552), buffer_startup met (16.7546)
     - gate_before 0.54232, gate_after 0.54363, tail_step_mv 1.3095, startup_ns 20.638, clk_ns 16.755, amp_mv 637.55, div_err_pct 0.0088842
   * - fs_bcs_1p32V_85C
     - startup met (20.6326), amplitude met (656.663), buffer_startup met (14.5892)
     - gate_before 0.78199, gate_after 0.78314, tail_step_mv 1.1552, startup_ns 20.633, clk_ns 14.589, amp_mv 656.66, div_err_pct 0.013461
   * - fs_wcs_1p08V_m40C
     - startup met (21.5087), amplitude met (849.012), buffer_startup met (15.4623)
     - gate_before 0.50539, gate_after 0.50713, tail_step_mv 1.7378, startup_ns 21.509, clk_ns 15.462, amp_mv 849.01, div_err_pct 0.02528
   * - fs_wcs_1p32V_m40C
     - startup met (21.9469), amplitude met (874.918), buffer_startup met (10.8915)
     - gate_before 0.74509, gate_after 0.74718, tail_step_mv 2.0911, startup_ns 21.947, clk_ns 10.892, amp_mv 874.92, div_err_pct 0.020304
   * - sf_bcs_1p08V_85C
     - startup met (27.4034), amplitude met (599.204), buffer_startup met (15.0265)
     - gate_before 0.59024, gate_after 0.59183, tail_step_mv 1.5854, startup_ns 27.403, clk_ns 15.027, amp_mv 599.2, div_err_pct 0.017473
   * - sf_bcs_1p32V_85C
     - startup met (26.5213), amplitude met (619.746), buffer_startup met (13.7597)
     - gate_before 0.82988, gate_after 0.83112, tail_step_mv 1.236, startup_ns 26.521, clk_ns 13.76, amp_mv 619.75, div_err_pct 0.0089942
   * - sf_wcs_1p08V_m40C
     - startup met (24.5747), amplitude met (822.84), buffer_startup met (15.7939)
     - gate_before 0.55096, gate_after 0.55355, tail_step_mv 2.5859, startup_ns 24.575, clk_ns 15.794, amp_mv 822.84, div_err_pct 0.027897
   * - sf_wcs_1p32V_m40C
     - startup met (24.2796), amplitude met (847.725), buffer_startup met (10.8453)
     - gate_before 0.79064, gate_after 0.79268, tail_step_mv 2.0394, startup_ns 24.28, clk_ns 10.845, amp_mv 847.73, div_err_pct 0.023101
   * - ss_1p08V_85C
     - startup met (32.647), amplitude met (649.601), buffer_startup met (24.2691)
     - gate_before 0.5156, gate_after 0.51649, tail_step_mv 0.8836, startup_ns 32.647, clk_ns 24.269, amp_mv 649.6, div_err_pct 0.029944
   * - ss_1p32V_m40C
     - startup met (22.6403), amplitude met (917.11), buffer_startup met (11.0017)
     - gate_before 0.72274, gate_after 0.72487, tail_step_mv 2.1278, startup_ns 22.64, clk_ns 11.002, amp_mv 917.11, div_err_pct 0.019486
   * - ss_bcs_1p08V_m40C
     - startup met (16.1974), amplitude met (891.938), buffer_startup met (16.8646)
     - gate_before 0.48477, gate_after 0.48775, tail_step_mv 2.9759, startup_ns 16.197, clk_ns 16.865, amp_mv 891.94, div_err_pct 0.003409
   * - tt_wcs_1p08V_85C
     - startup met (32.4834), amplitude met (616.819), buffer_startup met (20.876)
     - gate_before 0.56068, gate_after 0.56199, tail_step_mv 1.3093, startup_ns 32.483, clk_ns 20.876, amp_mv 616.82, div_err_pct 0.05048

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
   * - fs_bcs_1p08V_85C
     - tail_current met (3.499722)
     - itail 0.0034997, vbias 0.020902, tail_ma 3.4997, vb_mv 20.902
   * - fs_bcs_1p32V_85C
     - tail_current met (3.509625)
     - itail 0.0035096, vbias 0.021233, tail_ma 3.5096, vb_mv 21.233
   * - fs_wcs_1p08V_m40C
     - tail_current met (3.544529)
     - itail 0.0035445, vbias 0.02562, tail_ma 3.5445, vb_mv 25.62
   * - fs_wcs_1p32V_m40C
     - tail_current met (3.556461)
     - itail 0.0035565, vbias 0.026139, tail_ma 3.5565, vb_mv 26.139
   * - sf_bcs_1p08V_85C
     - tail_current met (3.590413)
     - itail 0.0035904, vbias 0.021427, tail_ma 3.5904, vb_mv 21.427
   * - sf_bcs_1p32V_85C
     - tail_current met (3.601067)
     - itail 0.0036011, vbias 0.021769, tail_ma 3.6011, vb_mv 21.769
   * - sf_wcs_1p08V_m40C
     - tail_current met (3.63337)
     - itail 0.0036334, vbias 0.026247, tail_ma 3.6334, vb_mv 26.247
   * - sf_wcs_1p32V_m40C
     - tail_current met (3.646017)
     - itail 0.003646, vbias 0.026781, tail_ma 3.646, vb_mv 26.781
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
     - function met (2.42976)
     - f_ghz 2.4298, code 9, div_err_pct 0.0031131
   * - ff_1p32V_m40C
     - function met (2.4278)
     - f_ghz 2.4278, code 7, div_err_pct 0.0029974
   * - ff_wcs_1p32V_85C
     - function met (2.43507)
     - f_ghz 2.4351, code 1, div_err_pct 0.0076666
   * - fs_bcs_1p08V_85C
     - function met (2.42816)
     - f_ghz 2.4282, code 10, div_err_pct 0.0015046
   * - fs_bcs_1p32V_85C
     - function met (2.43335)
     - f_ghz 2.4333, code 9, div_err_pct 0.00092338
   * - fs_wcs_1p08V_m40C
     - function met (2.42656)
     - f_ghz 2.4266, code 2, div_err_pct 0.022332
   * - fs_wcs_1p32V_m40C
     - function met (2.4298)
     - f_ghz 2.4298, code 1, div_err_pct 0.019079
   * - sf_bcs_1p08V_85C
     - function met (2.42575)
     - f_ghz 2.4257, code 13, div_err_pct 0.0079814
   * - sf_bcs_1p32V_85C
     - function met (2.43138)
     - f_ghz 2.4314, code 12, div_err_pct 0.007205
   * - sf_wcs_1p08V_m40C
     - function met (2.43076)
     - f_ghz 2.4308, code 4, div_err_pct 0.0076185
   * - sf_wcs_1p32V_m40C
     - function met (2.42337)
     - f_ghz 2.4234, code 4, div_err_pct 0.011033
   * - ss_1p08V_85C
     - function met (2.42424)
     - f_ghz 2.4242, code 6, div_err_pct 0.010745
   * - ss_1p32V_m40C
     - function met (2.42692)
     - f_ghz 2.4269, code 4, div_err_pct 0.020921
   * - ss_bcs_1p08V_m40C
     - function met (2.42886)
     - f_ghz 2.4289, code 12, div_err_pct 0.00046188
   * - tt_wcs_1p08V_85C
     - function met (2.42836)
     - f_ghz 2.4284, code 4, div_err_pct 0.0082844

``tuning``
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - span met (9.02354), monotonic met (51.4741), fixed_capacitance met (1.19482), division_tuning met (0.00442933)
     - f_800ff_ghz 2.6398, f_900ff_ghz 2.5769, f_1000ff_ghz 2.5183, f_1100ff_ghz 2.4634, f_1200ff_ghz 2.4119, span_pct 9.0235, step_min_mhz 51.474, c_fixed_pf 1.1948, div_err_pct 0.0044293
   * - ff_1p32V_m40C
     - span met (8.76218), monotonic met (49.5314), fixed_capacitance met (1.25384), division_tuning met (0.00572182)
     - f_800ff_ghz 2.6115, f_900ff_ghz 2.551, f_1000ff_ghz 2.4946, f_1100ff_ghz 2.4418, f_1200ff_ghz 2.3923, span_pct 8.7622, step_min_mhz 49.531, c_fixed_pf 1.2538, div_err_pct 0.0057218
   * - ff_wcs_1p32V_85C
     - span met (8.53607), monotonic met (47.554), fixed_capacitance met (1.32228), division_tuning met (0.00776778)
     - f_800ff_ghz 2.5583, f_900ff_ghz 2.5008, f_1000ff_ghz 2.447, f_1100ff_ghz 2.3964, f_1200ff_ghz 2.3489, span_pct 8.5361, step_min_mhz 47.554, c_fixed_pf 1.3223, div_err_pct 0.0077678
   * - fs_bcs_1p08V_85C
     - span met (9.04127), monotonic met (51.7284), fixed_capacitance met (1.18192), division_tuning met (0.00574371)
     - f_800ff_ghz 2.6485, f_900ff_ghz 2.5852, f_1000ff_ghz 2.5263, f_1100ff_ghz 2.4711, f_1200ff_ghz 2.4194, span_pct 9.0413, step_min_mhz 51.728, c_fixed_pf 1.1819, div_err_pct 0.0057437
   * - fs_bcs_1p32V_85C
     - span met (9.00567), monotonic met (51.4547), fixed_capacitance met (1.18932), division_tuning met (0.00303615)
     - f_800ff_ghz 2.6435, f_900ff_ghz 2.5806, f_1000ff_ghz 2.522, f_1100ff_ghz 2.4672, f_1200ff_ghz 2.4157, span_pct 9.0057, step_min_mhz 51.455, c_fixed_pf 1.1893, div_err_pct 0.0030362
   * - fs_wcs_1p08V_m40C
     - span met (8.43159), monotonic met (47.0327), fixed_capacitance met (1.337), division_tuning met (0.0236142)
     - f_800ff_ghz 2.5599, f_900ff_ghz 2.503, f_1000ff_ghz 2.4498, f_1100ff_ghz 2.3998, f_1200ff_ghz 2.3528, span_pct 8.4316, step_min_mhz 47.033, c_fixed_pf 1.337, div_err_pct 0.023614
   * - fs_wcs_1p32V_m40C
     - span met (8.35969), monotonic met (46.484), fixed_capacitance met (1.35349), division_tuning met (0.0227843)
     - f_800ff_ghz 2.55, f_900ff_ghz 2.4939, f_1000ff_ghz 2.4413, f_1100ff_ghz 2.3919, f_1200ff_ghz 2.3454, span_pct 8.3597, step_min_mhz 46.484, c_fixed_pf 1.3535, div_err_pct 0.022784
   * - sf_bcs_1p08V_85C
     - span met (9.26341), monotonic met (53.5198), fixed_capacitance met (1.13278), division_tuning met (0.0077751)
     - f_800ff_ghz 2.6824, f_900ff_ghz 2.6166, f_1000ff_ghz 2.5555, f_1100ff_ghz 2.4984, f_1200ff_ghz 2.4449, span_pct 9.2634, step_min_mhz 53.52, c_fixed_pf 1.1328, div_err_pct 0.0077751
   * - sf_bcs_1p32V_85C
     - span met (9.2127), monotonic met (52.9455), fixed_capacitance met (1.13942), division_tuning met (0.00730777)
     - f_800ff_ghz 2.6777, f_900ff_ghz 2.6124, f_1000ff_ghz 2.5515, f_1100ff_ghz 2.4948, f_1200ff_ghz 2.4419, span_pct 9.2127, step_min_mhz 52.946, c_fixed_pf 1.1394, div_err_pct 0.0073078
   * - sf_wcs_1p08V_m40C
     - span met (8.61109), monotonic met (48.2597), fixed_capacitance met (1.28378), division_tuning met (0.00813164)
     - f_800ff_ghz 2.5926, f_900ff_ghz 2.5335, f_1000ff_ghz 2.4784, f_1100ff_ghz 2.4268, f_1200ff_ghz 2.3785, span_pct 8.6111, step_min_mhz 48.26, c_fixed_pf 1.2838, div_err_pct 0.0081316
   * - sf_wcs_1p32V_m40C
     - span met (8.56542), monotonic met (48.1051), fixed_capacitance met (1.29779), division_tuning met (0.0145785)
     - f_800ff_ghz 2.5838, f_900ff_ghz 2.5255, f_1000ff_ghz 2.4709, f_1100ff_ghz 2.4197, f_1200ff_ghz 2.3716, span_pct 8.5654, step_min_mhz 48.105, c_fixed_pf 1.2978, div_err_pct 0.014578
   * - ss_1p08V_85C
     - span met (8.81959), monotonic met (50.0469), fixed_capacitance met (1.23327), division_tuning met (0.0124005)
     - f_800ff_ghz 2.6144, f_900ff_ghz 2.5537, f_1000ff_ghz 2.4969, f_1100ff_ghz 2.4436, f_1200ff_ghz 2.3936, span_pct 8.8196, step_min_mhz 50.047, c_fixed_pf 1.2333, div_err_pct 0.012401
   * - ss_1p32V_m40C
     - span met (8.56765), monotonic met (48.1778), fixed_capacitance met (1.29169), division_tuning met (0.0246288)
     - f_800ff_ghz 2.5876, f_900ff_ghz 2.5291, f_1000ff_ghz 2.4745, f_1100ff_ghz 2.4232, f_1200ff_ghz 2.375, span_pct 8.5677, step_min_mhz 48.178, c_fixed_pf 1.2917, div_err_pct 0.024629
   * - ss_bcs_1p08V_m40C
     - span met (9.09312), monotonic met (52.3259), fixed_capacitance met (1.16461), division_tuning met (0.00133133)
     - f_800ff_ghz 2.6704, f_900ff_ghz 2.6061, f_1000ff_ghz 2.5462, f_1100ff_ghz 2.4904, f_1200ff_ghz 2.4381, span_pct 9.0931, step_min_mhz 52.326, c_fixed_pf 1.1646, div_err_pct 0.0013313
   * - tt_wcs_1p08V_85C
     - span met (8.70707), monotonic met (49.0389), fixed_capacitance met (1.26849), division_tuning met (0.00907377)
     - f_800ff_ghz 2.5918, f_900ff_ghz 2.5323, f_1000ff_ghz 2.4767, f_1100ff_ghz 2.4246, f_1200ff_ghz 2.3756, span_pct 8.7071, step_min_mhz 49.039, c_fixed_pf 1.2685, div_err_pct 0.0090738

