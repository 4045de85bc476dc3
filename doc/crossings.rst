Crossings
=========

The three corners of the specification join slow devices with low supply and cold, and fast
devices with high supply and heat. We also ran each block's shortest bench once at the other
crossings of process, supply and temperature, and with the passives against the transistors, to
find a case that the three corners hide. These runs are outside CI.

The record below comes from ``make crossings JOBS=4`` on the tree of commit 2ffd545, with the gm
cell's 0.8 pF coupling capacitors, IBIAS at 120 uA and the drawn cells extracted and merged as in
CI. Each run is ``signoff sim signoff/crossings/ilona_crossings.toml BENCH --corner CORNER
--samples 0``, so no mismatch was drawn. The 36 runs took 5.3 minutes together on 8 cores,
beside other work. Earlier runs at commits eef9bf1, 8a99c5c and bdeb16b (the last with IBIAS at
140 uA) met every row at every crossing too.

=====================  =======  ====  =====  =========  ==========
Corner                 MOS      VDD   Temp   R and C    HBT
=====================  =======  ====  =====  =========  ==========
``ss_1p08V_85C``       ss       1.08  85     wcs        wcs
``ff_1p08V_85C``       ff       1.08  85     bcs        bcs
``ff_1p32V_m40C``      ff       1.32  -40    bcs        bcs
``ss_1p32V_m40C``      ss       1.32  -40    wcs        wcs
``ss_bcs_1p08V_m40C``  ss       1.08  -40    bcs        wcs
``ff_wcs_1p32V_85C``   ff       1.32  85     wcs        bcs
=====================  =======  ====  =====  =========  ==========

Findings
--------

Every run in the table finished, and every row that its bench carries was met at every crossing.
Runs of other benches at a few crossings, made apart from the table and named below, found two
cases that miss a row. They stand in ``signoff/pending``, with what was tried, since the next
step (a wider tail mirror) is a redesign of a drawn cell:

* The start-up margin is 1.970 against 2 with ff devices, wcs passives, 1.08 V and 85 C
  (``margin`` on ``ff_wcs_1p32V_85C`` with ``--at vdd=1.08``, commit c171d08's tree). The coil's
  loss is highest there and the core's current lowest among the fast crossings.
* Pushing is 80.5 MHz/V against 80 at ``ss_bcs_1p08V_m40C`` when judged settled, in a copy of the
  bench with 160 ns records judged from 120 ns (79.2 in the bench's own window, commit c171d08's
  tree). The tail is in triode at ss and -40 C, so the core's current follows VDD.

The closest cases that are met are these:

* The array's LSB step is 18.18 fF at ``ss_bcs_1p08V_m40C``, against the project's floor of 18 fF.
  It follows the MIM capacitance, so it is least wherever the capacitors are at their best case.
* The whole circuit's frequency at 1.0 pF and code 0 is 2.515 GHz at ``ss_bcs_1p08V_m40C``, 15 MHz
  below the specification's 2.53 GHz. The trim bench was not run at the crossings.
* The tail headroom is 167 mV at ``ss_bcs_1p08V_m40C``, against 100 mV.
* The buffer divides from 180 mV at ``ss_bcs_1p08V_m40C`` and from 110 mV at ``ss_1p08V_85C``,
  against 300 mV.
* The gm cell gives -10.79 mS at ``ff_1p08V_85C``, against -9.82 mS. Its bench drives TAIL from an
  ideal 3.6 mA source, so the supply does not enter it and the figure is close to the fast
  corner's.
* The start-up margin (``margin``, run apart from the table) is 2.03 at ``ff_wcs_1p32V_85C``
  and 2.09 at ``ff_1p08V_85C``, against 2 (commit 2ffd545's tree).
* The fixed capacitance (``tuning``, run apart from the table) is 1.3979 pF at
  ``ss_1p32V_m40C`` (commit c171d08's tree), the binding case with 2 fF to spare, 1.3925 pF at
  ``ff_wcs_1p32V_85C`` and 1.3299 pF at ``ss_1p08V_85C`` (commit 2ffd545's tree), against
  1.4 pF. The spans are 8.18, 8.24 and 8.49%.

The supply current peaks at 6.31 mA at ``ff_1p32V_m40C`` (limit 7 mA, judged at typical), the
largest gate voltage is 1.34 V at ``ss_1p32V_m40C`` (limit 1.65 V) and the buffer's least phase
margin is 64.5 degrees at ``ss_1p32V_m40C``. The prescaler carries no row of its own. It divides
by exactly 16 at 2.0, 2.5 and 2.8 GHz at every crossing. Tuning, pushing and the start-up margin
ran at the crossings named above only. Start-up, drift, the model and the counter were not run at
the crossings. The table was made with the gate resistors at 40 kohm, before commit c171d08 set
them to 18 kohm, and was not run again.

Record
------

The tables below were typed out by ``benches/crossings_table.py`` from the run's logs. Each gives
the rows that signoff judged on the run and every figure that the bench printed.

``array``
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - lsb met (18.34416), q_full_code met (114.8721)
     - c_code0_ff 768.33, lsb_ff 18.344, c_code15_ff 1045.5, step_min_ff 18.344, step_max_ff 18.999, q_code0 482.78, q_code15 114.87, rp_code0_ohm 41669, rp_code15_ohm 7286, q_bit0 35.844, q_bit1 35.613, q_bit2 36.551, q_bit3 37.493
   * - ff_1p32V_m40C
     - lsb met (18.4674), q_full_code met (163.4796)
     - c_code0_ff 767.49, lsb_ff 18.467, c_code15_ff 1045.2, step_min_ff 18.32, step_max_ff 18.877, q_code0 459.71, q_code15 163.48, rp_code0_ohm 39721, rp_code15_ohm 10372, q_bit0 70.125, q_bit1 57.511, q_bit2 57.173, q_bit3 58.695
   * - ff_wcs_1p32V_85C
     - lsb met (23.35645), q_full_code met (115.7278)
     - c_code0_ff 916.68, lsb_ff 23.356, c_code15_ff 1268.6, step_min_ff 23.356, step_max_ff 23.976, q_code0 619.76, q_code15 115.73, rp_code0_ohm 44834, rp_code15_ohm 6049.5, q_bit0 31.854, q_bit1 34.455, q_bit2 36.875, q_bit3 38.628
   * - ss_1p08V_85C
     - lsb met (23.11702), q_full_code met (89.55044)
     - c_code0_ff 917.86, lsb_ff 23.117, c_code15_ff 1268.4, step_min_ff 23.117, step_max_ff 24.145, q_code0 537.27, q_code15 89.55, rp_code0_ohm 38818, rp_code15_ohm 4681.8, q_bit0 24.662, q_bit1 26.8, q_bit2 28.093, q_bit3 28.864
   * - ss_1p32V_m40C
     - lsb met (23.28402), q_full_code met (139.2142)
     - c_code0_ff 916.84, lsb_ff 23.284, c_code15_ff 1268.2, step_min_ff 23.284, step_max_ff 24.001, q_code0 601.66, q_code15 139.21, rp_code0_ohm 43518, rp_code15_ohm 7279.7, q_bit0 39.126, q_bit1 42.758, q_bit2 46.023, q_bit3 48.308
   * - ss_bcs_1p08V_m40C
     - lsb met (18.17598), q_full_code met (122.6929)
     - c_code0_ff 768.84, lsb_ff 18.176, c_code15_ff 1045.1, step_min_ff 18.173, step_max_ff 19.127, q_code0 490.43, q_code15 122.69, rp_code0_ohm 42300, rp_code15_ohm 7785, q_bit0 36.529, q_bit1 38.333, q_bit2 39.642, q_bit3 40.499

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
   * - ss_1p08V_85C
     - buffer_stability met (65.79), buffer_sensitivity met (110)
     - pm_xrfb_deg 109.69, pm_xrfb2_deg 65.79, pm_deg 65.79, min_amp_mv 110, cin_ff 31.37, buf_dc_ua 575.8, buf_idd_ua 740.5, div_idd_ua 92.6
   * - ss_1p32V_m40C
     - buffer_stability met (64.54), buffer_sensitivity met (40)
     - pm_xrfb_deg 103.98, pm_xrfb2_deg 64.54, pm_deg 64.54, min_amp_mv 40, cin_ff 34.71, buf_dc_ua 836.8, buf_idd_ua 1034.5, div_idd_ua 116.6
   * - ss_bcs_1p08V_m40C
     - buffer_stability met (70.3), buffer_sensitivity met (180)
     - pm_xrfb_deg 109.21, pm_xrfb2_deg 70.3, pm_deg 70.3, min_amp_mv 180, cin_ff 30.82, buf_dc_ua 571.6, buf_idd_ua 808.8, div_idd_ua 91.3

``gm_cell``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - gm_negative_conductance met (-10.789)
     - vtail_mv 698.22, vcm_mv 435.91, g_diff_ms -10.789, b_diff_ms 6.1094
   * - ff_1p32V_m40C
     - gm_negative_conductance met (-14.2744)
     - vtail_mv 746.53, vcm_mv 477.04, g_diff_ms -14.274, b_diff_ms 6.235
   * - ff_wcs_1p32V_85C
     - gm_negative_conductance met (-10.9593)
     - vtail_mv 698.22, vcm_mv 435.91, g_diff_ms -10.959, b_diff_ms 6.1521
   * - ss_1p08V_85C
     - gm_negative_conductance met (-10.875)
     - vtail_mv 845.05, vcm_mv 537.21, g_diff_ms -10.875, b_diff_ms 5.8407
   * - ss_1p32V_m40C
     - gm_negative_conductance met (-14.2065)
     - vtail_mv 880.45, vcm_mv 576.36, g_diff_ms -14.207, b_diff_ms 5.9837
   * - ss_bcs_1p08V_m40C
     - gm_negative_conductance met (-14.0201)
     - vtail_mv 880.46, vcm_mv 576.36, g_diff_ms -14.02, b_diff_ms 5.9433

``main``
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - function_typ met (2.49584), supply_current met (5.59842), device_stress met (0.9896971), tail_headroom met (335.4379)
     - tail_v 0.74456, core_supply_a -0.0035767, ibias_v 0.47624, tail_vsd_mv 335.44, tail_ratio 0.94836, vstress_max_v 0.9897, f_ghz 2.4958, f_tank_ghz 2.4959, div_err_pct 0.0062972, amp_mv 666.33, idd_ma 5.5984
   * - ff_1p32V_m40C
     - function_typ met (2.46631), supply_current met (6.31272), device_stress met (1.281068), tail_headroom met (472.9507)
     - tail_v 0.84705, core_supply_a -0.0036783, ibias_v 0.70428, tail_vsd_mv 472.95, tail_ratio 0.97433, vstress_max_v 1.2811, f_ghz 2.4663, f_tank_ghz 2.4664, div_err_pct 0.009095, amp_mv 898.23, idd_ma 6.3127
   * - ff_wcs_1p32V_85C
     - function_typ met (2.4109), supply_current met (6.0998), device_stress met (1.223289), tail_headroom met (553.8953)
     - tail_v 0.7661, core_supply_a -0.003747, ibias_v 0.71588, tail_vsd_mv 553.9, tail_ratio 0.99304, vstress_max_v 1.2233, f_ghz 2.4109, f_tank_ghz 2.4109, div_err_pct 0.0021418, amp_mv 686.76, idd_ma 6.0998
   * - ss_1p08V_85C
     - function_typ met (2.44321), supply_current met (4.89175), device_stress met (1.116776), tail_headroom met (229.567)
     - tail_v 0.85043, core_supply_a -0.0032737, ibias_v 0.37213, tail_vsd_mv 229.57, tail_ratio 0.86601, vstress_max_v 1.1168, f_ghz 2.4432, f_tank_ghz 2.4434, div_err_pct 0.017775, amp_mv 727.32, idd_ma 4.8918
   * - ss_1p32V_m40C
     - function_typ met (2.419), supply_current met (5.77196), device_stress met (1.34139), tail_headroom met (354.0332)
     - tail_v 0.96597, core_supply_a -0.0035631, ibias_v 0.6084, tail_vsd_mv 354.03, tail_ratio 0.94356, vstress_max_v 1.3414, f_ghz 2.419, f_tank_ghz 2.4193, div_err_pct 0.02343, amp_mv 1009, idd_ma 5.772
   * - ss_bcs_1p08V_m40C
     - function_typ met (2.51467), supply_current met (4.87572), device_stress met (1.282075), tail_headroom met (166.6644)
     - tail_v 0.91334, core_supply_a -0.0030328, ibias_v 0.3687, tail_vsd_mv 166.66, tail_ratio 0.79988, vstress_max_v 1.2821, f_ghz 2.5147, f_tank_ghz 2.5148, div_err_pct 0.0057075, amp_mv 947.18, idd_ma 4.8757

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
   * - ss_1p08V_85C
     - none
     - ta20 1.5774e-08, tb20 4.7774e-08, ta25 1.2869e-08, tb25 3.8469e-08, ta28 1.1622e-08, tb28 3.4479e-08, idd25 -8.4805e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 84.805
   * - ss_1p32V_m40C
     - none
     - ta20 1.5284e-08, tb20 4.7284e-08, ta25 1.2384e-08, tb25 3.7984e-08, ta28 1.1141e-08, tb28 3.3998e-08, idd25 -0.00010634, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 106.34
   * - ss_bcs_1p08V_m40C
     - none
     - ta20 1.5747e-08, tb20 4.7747e-08, ta25 1.2845e-08, tb25 3.8445e-08, ta28 1.1601e-08, tb28 3.4458e-08, idd25 -8.3178e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 83.178

``tail_cell``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - tail_current met (3.03309)
     - itail 0.0030331, vbias 0.091151, tail_ma 3.0331, vb_mv 91.151
   * - ff_1p32V_m40C
     - tail_current met (3.160075)
     - itail 0.0031601, vbias 0.091455, tail_ma 3.1601, vb_mv 91.455
   * - ff_wcs_1p32V_85C
     - tail_current met (3.039662)
     - itail 0.0030397, vbias 0.11251, tail_ma 3.0397, vb_mv 112.51
   * - ss_1p08V_85C
     - tail_current met (2.971167)
     - itail 0.0029712, vbias 0.10981, tail_ma 2.9712, vb_mv 109.81
   * - ss_1p32V_m40C
     - tail_current met (3.119619)
     - itail 0.0031196, vbias 0.11004, tail_ma 3.1196, vb_mv 110.04
   * - ss_bcs_1p08V_m40C
     - tail_current met (3.111374)
     - itail 0.0031114, vbias 0.089001, tail_ma 3.1114, vb_mv 89.001

