Crossings
=========

The three corners of the specification join slow devices with low supply and cold, and fast
devices with high supply and heat. We also ran each block's shortest bench once at the other
crossings of process, supply and temperature, and with the passives against the transistors, to
find a case that the three corners hide. These runs are outside CI.

The record below comes from ``make crossings JOBS=6`` at commit eef9bf1, with the drawn cells
extracted and merged as in CI. Each run is ``signoff sim signoff/crossings/ilona_crossings.toml
BENCH --corner CORNER --samples 0``. The six runs of each bench took 4.5 minutes together on
8 cores.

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

Every run finished, and every row that its bench carries was met at every crossing. No case
failed, so no row gained a corner and nothing was added to the pending list. The closest cases
are these:

* The array's LSB step is 18.20 fF at ``ss_bcs_1p08V_m40C``, against the project's floor of 18 fF.
  It follows the MIM capacitance, so it is least wherever the capacitors are at their best case.
* The whole circuit's frequency at 1.0 pF and code 0 is 2.519 GHz at ``ss_bcs_1p08V_m40C``, 11 MHz
  below the specification's 2.53 GHz. The trim bench was not run at the crossings.
* The tail headroom is 169 mV at ``ss_bcs_1p08V_m40C``, against 100 mV.
* The buffer divides from 180 mV at ``ss_bcs_1p08V_m40C`` and from 110 mV at ``ss_1p08V_85C``,
  against 300 mV.
* The gm cell gives -10.03 mS at ``ff_1p08V_85C``, against -9.82 mS. Its bench drives TAIL from an
  ideal current source, so the supply does not enter it and the figure equals the fast corner's.

The supply current peaks at 6.31 mA at ``ff_1p32V_m40C`` (limit 7 mA), the largest gate voltage
is 1.29 V at ``ss_1p32V_m40C`` (limit 1.65 V) and the buffer's least phase margin is 65.3 degrees
at ``ff_1p32V_m40C``. The prescaler carries no row of its own. It divides by exactly 16 at 2.0,
2.5 and 2.8 GHz at every crossing. Start-up, tuning, pushing and drift were not run at the
crossings.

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
     - lsb met (18.36398), q_full_code met (116.7588)
     - c_code0_ff 785.84, lsb_ff 18.364, c_code15_ff 1063.5, step_min_ff 18.362, step_max_ff 19.068, q_code0 498.6, q_code15 116.76, rp_code0_ohm 42075, rp_code15_ohm 7280.5, q_bit0 34.674, q_bit1 35.489, q_bit2 36.623, q_bit3 37.54
   * - ff_1p32V_m40C
     - lsb met (18.50548), q_full_code met (166.1084)
     - c_code0_ff 784.93, lsb_ff 18.505, c_code15_ff 1063.2, step_min_ff 18.402, step_max_ff 18.931, q_code0 481.74, q_code15 166.11, rp_code0_ohm 40700, rp_code15_ohm 10361, q_bit0 64.175, q_bit1 56.45, q_bit2 56.945, q_bit3 58.605
   * - ff_wcs_1p32V_85C
     - lsb met (23.42063), q_full_code met (117.6058)
     - c_code0_ff 937.98, lsb_ff 23.421, c_code15_ff 1290.5, step_min_ff 23.418, step_max_ff 24.01, q_code0 621.82, q_code15 117.61, rp_code0_ohm 43963, rp_code15_ohm 6043.2, q_bit0 31.966, q_bit1 34.698, q_bit2 37.079, q_bit3 38.757
   * - ss_1p08V_85C
     - lsb met (23.15762), q_full_code met (91.02632)
     - c_code0_ff 939.2, lsb_ff 23.158, c_code15_ff 1290.3, step_min_ff 23.154, step_max_ff 24.203, q_code0 515.89, q_code15 91.026, rp_code0_ohm 36426, rp_code15_ohm 4678.1, q_bit0 25.427, q_bit1 27.386, q_bit2 28.453, q_bit3 29.049
   * - ss_1p32V_m40C
     - lsb met (23.31216), q_full_code met (141.4416)
     - c_code0_ff 938.24, lsb_ff 23.312, c_code15_ff 1290.1, step_min_ff 23.309, step_max_ff 24.068, q_code0 589.51, q_code15 141.44, rp_code0_ohm 41666, rp_code15_ohm 7270.6, q_bit0 39.731, q_bit1 43.574, q_bit2 46.619, q_bit3 48.614
   * - ss_bcs_1p08V_m40C
     - lsb met (18.19609), q_full_code met (124.6999)
     - c_code0_ff 786.33, lsb_ff 18.196, c_code15_ff 1063.1, step_min_ff 18.193, step_max_ff 19.193, q_code0 500.68, q_code15 124.7, rp_code0_ohm 42224, rp_code15_ohm 7778.7, q_bit0 35.921, q_bit1 38.44, q_bit2 39.825, q_bit3 40.585

``bufloop``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - buffer_stability met (65.71), buffer_sensitivity met (40)
     - pm_xrfb_deg 109.36, pm_xrfb2_deg 65.71, pm_deg 65.71, min_amp_mv 40, cin_ff 31.57, buf_dc_ua 894.5, buf_idd_ua 967.1, div_idd_ua 88.9
   * - ff_1p32V_m40C
     - buffer_stability met (65.27), buffer_sensitivity met (40)
     - pm_xrfb_deg 104.13, pm_xrfb2_deg 65.27, pm_deg 65.27, min_amp_mv 40, cin_ff 34.72, buf_dc_ua 1264.1, buf_idd_ua 1275.4, div_idd_ua 110.7
   * - ff_wcs_1p32V_85C
     - buffer_stability met (71.68), buffer_sensitivity met (40)
     - pm_xrfb_deg 105.1, pm_xrfb2_deg 71.68, pm_deg 71.68, min_amp_mv 40, cin_ff 35.08, buf_dc_ua 1234.3, buf_idd_ua 1158.8, div_idd_ua 113.8
   * - ss_1p08V_85C
     - buffer_stability met (67.23), buffer_sensitivity met (110)
     - pm_xrfb_deg 109.67, pm_xrfb2_deg 67.23, pm_deg 67.23, min_amp_mv 110, cin_ff 31.37, buf_dc_ua 576.4, buf_idd_ua 740.7, div_idd_ua 85
   * - ss_1p32V_m40C
     - buffer_stability met (67.16), buffer_sensitivity met (40)
     - pm_xrfb_deg 103.97, pm_xrfb2_deg 67.16, pm_deg 67.16, min_amp_mv 40, cin_ff 34.72, buf_dc_ua 838.8, buf_idd_ua 1034.7, div_idd_ua 109.4
   * - ss_bcs_1p08V_m40C
     - buffer_stability met (68.77), buffer_sensitivity met (180)
     - pm_xrfb_deg 109.2, pm_xrfb2_deg 68.77, pm_deg 68.77, min_amp_mv 180, cin_ff 30.82, buf_dc_ua 571.8, buf_idd_ua 808.9, div_idd_ua 83.3

``gm_cell``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - gm_negative_conductance met (-10.0329)
     - vtail_mv 698.25, vcm_mv 435.91, g_diff_ms -10.033, b_diff_ms 5.8849
   * - ff_1p32V_m40C
     - gm_negative_conductance met (-13.3707)
     - vtail_mv 746.57, vcm_mv 477.04, g_diff_ms -13.371, b_diff_ms 6.004
   * - ff_wcs_1p32V_85C
     - gm_negative_conductance met (-10.2915)
     - vtail_mv 698.26, vcm_mv 435.91, g_diff_ms -10.291, b_diff_ms 5.9482
   * - ss_1p08V_85C
     - gm_negative_conductance met (-10.2723)
     - vtail_mv 845.09, vcm_mv 537.21, g_diff_ms -10.272, b_diff_ms 5.652
   * - ss_1p32V_m40C
     - gm_negative_conductance met (-13.4752)
     - vtail_mv 880.5, vcm_mv 576.36, g_diff_ms -13.475, b_diff_ms 5.7897
   * - ss_bcs_1p08V_m40C
     - gm_negative_conductance met (-13.1906)
     - vtail_mv 880.5, vcm_mv 576.36, g_diff_ms -13.191, b_diff_ms 5.7297

``main``
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - function_typ met (2.50019), supply_current met (5.60103), device_stress met (0.9776274), tail_headroom met (345.2933)
     - tail_v 0.73471, core_supply_a -0.0035885, ibias_v 0.47624, tail_vsd_mv 345.29, tail_ratio 0.95162, vstress_max_v 0.97763, f_ghz 2.5002, f_tank_ghz 2.5002, div_err_pct 0.0020371, amp_mv 634.37, idd_ma 5.601
   * - ff_1p32V_m40C
     - function_typ met (2.47729), supply_current met (6.31305), device_stress met (1.272504), tail_headroom met (488.9438)
     - tail_v 0.83106, core_supply_a -0.003686, ibias_v 0.70428, tail_vsd_mv 488.94, tail_ratio 0.97643, vstress_max_v 1.2725, f_ghz 2.4773, f_tank_ghz 2.4774, div_err_pct 0.0063505, amp_mv 867.16, idd_ma 6.313
   * - ff_wcs_1p32V_85C
     - function_typ met (2.41158), supply_current met (6.09078), device_stress met (1.214418), tail_headroom met (562.5172)
     - tail_v 0.75748, core_supply_a -0.0037452, ibias_v 0.71589, tail_vsd_mv 562.52, tail_ratio 0.99257, vstress_max_v 1.2144, f_ghz 2.4116, f_tank_ghz 2.4116, div_err_pct 0.0037525, amp_mv 658.7, idd_ma 6.0908
   * - ss_1p08V_85C
     - function_typ met (2.44163), supply_current met (4.88295), device_stress met (1.051832), tail_headroom met (230.2318)
     - tail_v 0.84977, core_supply_a -0.0032746, ibias_v 0.37214, tail_vsd_mv 230.23, tail_ratio 0.86624, vstress_max_v 1.0518, f_ghz 2.4416, f_tank_ghz 2.4417, div_err_pct 0.012173, amp_mv 705.48, idd_ma 4.883
   * - ss_1p32V_m40C
     - function_typ met (2.42055), supply_current met (5.76296), device_stress met (1.289866), tail_headroom met (358.1242)
     - tail_v 0.96188, core_supply_a -0.0035615, ibias_v 0.60841, tail_vsd_mv 358.12, tail_ratio 0.94312, vstress_max_v 1.2899, f_ghz 2.4205, f_tank_ghz 2.4209, div_err_pct 0.022567, amp_mv 993.87, idd_ma 5.763
   * - ss_bcs_1p08V_m40C
     - function_typ met (2.51885), supply_current met (4.88147), device_stress met (1.184485), tail_headroom met (169.1242)
     - tail_v 0.91088, core_supply_a -0.0030513, ibias_v 0.36871, tail_vsd_mv 169.12, tail_ratio 0.80495, vstress_max_v 1.1845, f_ghz 2.5189, f_tank_ghz 2.5189, div_err_pct 0.0012546, amp_mv 932.23, idd_ma 4.8815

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
     - ta20 1.2288e-08, tb20 4.4288e-08, ta25 9.9877e-09, tb25 3.5588e-08, ta28 9.0005e-09, tb28 3.1858e-08, idd25 -8.1342e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 81.342
   * - ff_1p32V_m40C
     - none
     - ta20 1.2044e-08, tb20 4.4044e-08, ta25 9.7442e-09, tb25 3.5344e-08, ta28 8.7586e-09, tb28 3.1616e-08, idd25 -0.00010083, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 100.83
   * - ff_wcs_1p32V_85C
     - none
     - ta20 1.209e-08, tb20 4.409e-08, ta25 9.79e-09, tb25 3.539e-08, ta28 8.8043e-09, tb28 3.1661e-08, idd25 -0.00010417, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 104.17
   * - ss_1p08V_85C
     - none
     - ta20 1.2744e-08, tb20 4.4744e-08, ta25 1.0434e-08, tb25 3.6034e-08, ta28 1.0155e-08, tb28 3.3013e-08, idd25 -7.7965e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 77.965
   * - ss_1p32V_m40C
     - none
     - ta20 1.527e-08, tb20 4.727e-08, ta25 1.237e-08, tb25 3.797e-08, ta28 1.1127e-08, tb28 3.3984e-08, idd25 -9.9821e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 99.821
   * - ss_bcs_1p08V_m40C
     - none
     - ta20 1.5718e-08, tb20 4.7718e-08, ta25 1.2809e-08, tb25 3.8409e-08, ta28 1.2273e-08, tb28 3.5131e-08, idd25 -7.6476e-05, ratio_2g0 16, ratio_2g5 16, ratio_2g8 16, fout_2g5_mhz 156.25, idd_2g5_ua 76.476

``tail_cell``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - tail_current met (3.03042)
     - itail 0.0030304, vbias 0.091059, tail_ma 3.0304, vb_mv 91.059
   * - ff_1p32V_m40C
     - tail_current met (3.154777)
     - itail 0.0031548, vbias 0.091291, tail_ma 3.1548, vb_mv 91.291
   * - ff_wcs_1p32V_85C
     - tail_current met (3.034793)
     - itail 0.0030348, vbias 0.1123, tail_ma 3.0348, vb_mv 112.3
   * - ss_1p08V_85C
     - tail_current met (2.968784)
     - itail 0.0029688, vbias 0.10971, tail_ma 2.9688, vb_mv 109.71
   * - ss_1p32V_m40C
     - tail_current met (3.11421)
     - itail 0.0031142, vbias 0.10983, tail_ma 3.1142, vb_mv 109.83
   * - ss_bcs_1p08V_m40C
     - tail_current met (3.108676)
     - itail 0.0031087, vbias 0.088919, tail_ma 3.1087, vb_mv 88.919

