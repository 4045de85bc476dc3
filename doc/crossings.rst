Crossings
=========

The three corners of the specification join slow devices with low supply and cold, and fast
devices with high supply and heat. We also ran each block's shortest bench once at the other
crossings of process, supply and temperature, and with the passives against the transistors, to
find a case that the three corners hide. These runs are outside CI.

The record below comes from ``make crossings JOBS=7`` at commit 8a99c5c, with the drawn cells
extracted and merged as in CI. Each run is ``signoff sim signoff/crossings/ilona_crossings.toml
BENCH --corner CORNER --samples 0``, so no mismatch was drawn. The 36 runs took 3.8 minutes
together on 8 cores. An earlier run at commit eef9bf1, before the prescaler's first stage and the
simulator's shunt resistance changed, met every row at every crossing too.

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

* The array's LSB step is 18.18 fF at ``ss_bcs_1p08V_m40C``, against the project's floor of 18 fF.
  It follows the MIM capacitance, so it is least wherever the capacitors are at their best case.
* The whole circuit's frequency at 1.0 pF and code 0 is 2.519 GHz at ``ss_bcs_1p08V_m40C``, 11 MHz
  below the specification's 2.53 GHz. The trim bench was not run at the crossings.
* The tail headroom is 168 mV at ``ss_bcs_1p08V_m40C``, against 100 mV.
* The buffer divides from 180 mV at ``ss_bcs_1p08V_m40C`` and from 110 mV at ``ss_1p08V_85C``,
  against 300 mV.
* The gm cell gives -10.03 mS at ``ff_1p08V_85C``, against -9.82 mS. Its bench drives TAIL from an
  ideal current source, so the supply does not enter it and the figure equals the fast corner's.

The supply current peaks at 6.33 mA at ``ff_1p32V_m40C`` (limit 7 mA), the largest gate voltage
is 1.29 V at ``ss_1p32V_m40C`` (limit 1.65 V) and the buffer's least phase margin is 64.5 degrees
at ``ss_1p32V_m40C``. The prescaler carries no row of its own. It divides by exactly 16 at 2.0,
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
     - lsb met (18.34416), q_full_code met (116.7207)
     - c_code0_ff 786.31, lsb_ff 18.344, c_code15_ff 1063.5, step_min_ff 18.344, step_max_ff 18.999, q_code0 491.03, q_code15 116.72, rp_code0_ohm 41412, rp_code15_ohm 7278.1, q_bit0 35.844, q_bit1 35.613, q_bit2 36.551, q_bit3 37.493
   * - ff_1p32V_m40C
     - lsb met (18.4674), q_full_code met (166.0342)
     - c_code0_ff 785.45, lsb_ff 18.467, c_code15_ff 1063.2, step_min_ff 18.32, step_max_ff 18.877, q_code0 467.71, q_code15 166.03, rp_code0_ohm 39488, rp_code15_ohm 10356, q_bit0 70.125, q_bit1 57.511, q_bit2 57.173, q_bit3 58.695
   * - ff_wcs_1p32V_85C
     - lsb met (23.35645), q_full_code met (117.57)
     - c_code0_ff 938.6, lsb_ff 23.356, c_code15_ff 1290.5, step_min_ff 23.356, step_max_ff 23.976, q_code0 628.34, q_code15 117.57, rp_code0_ohm 44393, rp_code15_ohm 6041.4, q_bit0 31.854, q_bit1 34.455, q_bit2 36.875, q_bit3 38.628
   * - ss_1p08V_85C
     - lsb met (23.11701), q_full_code met (91.00373)
     - c_code0_ff 939.78, lsb_ff 23.117, c_code15_ff 1290.4, step_min_ff 23.117, step_max_ff 24.145, q_code0 545.41, q_code15 91.004, rp_code0_ohm 38487, rp_code15_ohm 4676.9, q_bit0 24.662, q_bit1 26.8, q_bit2 28.093, q_bit3 28.864
   * - ss_1p32V_m40C
     - lsb met (23.28402), q_full_code met (141.3918)
     - c_code0_ff 938.75, lsb_ff 23.284, c_code15_ff 1290.1, step_min_ff 23.284, step_max_ff 24.001, q_code0 610.16, q_code15 141.39, rp_code0_ohm 43102, rp_code15_ohm 7268, q_bit0 39.126, q_bit1 42.758, q_bit2 46.023, q_bit3 48.308
   * - ss_bcs_1p08V_m40C
     - lsb met (18.17598), q_full_code met (124.6581)
     - c_code0_ff 786.81, lsb_ff 18.176, c_code15_ff 1063.1, step_min_ff 18.173, step_max_ff 19.127, q_code0 498.75, q_code15 124.66, rp_code0_ohm 42036, rp_code15_ohm 7776, q_bit0 36.529, q_bit1 38.333, q_bit2 39.642, q_bit3 40.499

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
     - gm_negative_conductance met (-10.0324)
     - vtail_mv 698.22, vcm_mv 435.91, g_diff_ms -10.032, b_diff_ms 5.8849
   * - ff_1p32V_m40C
     - gm_negative_conductance met (-13.3703)
     - vtail_mv 746.53, vcm_mv 477.04, g_diff_ms -13.37, b_diff_ms 6.004
   * - ff_wcs_1p32V_85C
     - gm_negative_conductance met (-10.2909)
     - vtail_mv 698.22, vcm_mv 435.91, g_diff_ms -10.291, b_diff_ms 5.9482
   * - ss_1p08V_85C
     - gm_negative_conductance met (-10.2719)
     - vtail_mv 845.05, vcm_mv 537.21, g_diff_ms -10.272, b_diff_ms 5.652
   * - ss_1p32V_m40C
     - gm_negative_conductance met (-13.4748)
     - vtail_mv 880.45, vcm_mv 576.36, g_diff_ms -13.475, b_diff_ms 5.7897
   * - ss_bcs_1p08V_m40C
     - gm_negative_conductance met (-13.1902)
     - vtail_mv 880.46, vcm_mv 576.36, g_diff_ms -13.19, b_diff_ms 5.7297

``main``
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Rows
     - Figures
   * - ff_1p08V_85C
     - function_typ met (2.50012), supply_current met (5.60964), device_stress met (0.9778879), tail_headroom met (344.8211)
     - tail_v 0.73518, core_supply_a -0.0035915, ibias_v 0.47623, tail_vsd_mv 344.82, tail_ratio 0.95242, vstress_max_v 0.97789, f_ghz 2.5001, f_tank_ghz 2.5001, div_err_pct 0.0046486, amp_mv 634.92, idd_ma 5.6096
   * - ff_1p32V_m40C
     - function_typ met (2.47718), supply_current met (6.32576), device_stress met (1.272561), tail_headroom met (488.6446)
     - tail_v 0.83136, core_supply_a -0.003692, ibias_v 0.70427, tail_vsd_mv 488.64, tail_ratio 0.97809, vstress_max_v 1.2726, f_ghz 2.4772, f_tank_ghz 2.4773, div_err_pct 0.0081623, amp_mv 867.6, idd_ma 6.3258
   * - ff_wcs_1p32V_85C
     - function_typ met (2.41149), supply_current met (6.10406), device_stress met (1.21457), tail_headroom met (561.7187)
     - tail_v 0.75828, core_supply_a -0.0037516, ibias_v 0.71588, tail_vsd_mv 561.72, tail_ratio 0.99432, vstress_max_v 1.2146, f_ghz 2.4115, f_tank_ghz 2.4115, div_err_pct 0.0016893, amp_mv 659.71, idd_ma 6.1041
   * - ss_1p08V_85C
     - function_typ met (2.44156), supply_current met (4.88576), device_stress met (1.052069), tail_headroom met (229.2087)
     - tail_v 0.85079, core_supply_a -0.0032721, ibias_v 0.37213, tail_vsd_mv 229.21, tail_ratio 0.86556, vstress_max_v 1.0521, f_ghz 2.4416, f_tank_ghz 2.4417, div_err_pct 0.016158, amp_mv 706.58, idd_ma 4.8858
   * - ss_1p32V_m40C
     - function_typ met (2.42042), supply_current met (5.77373), device_stress met (1.290709), tail_headroom met (356.8397)
     - tail_v 0.96316, core_supply_a -0.0035669, ibias_v 0.6084, tail_vsd_mv 356.84, tail_ratio 0.9446, vstress_max_v 1.2907, f_ghz 2.4204, f_tank_ghz 2.4207, div_err_pct 0.022586, amp_mv 995.47, idd_ma 5.7737
   * - ss_bcs_1p08V_m40C
     - function_typ met (2.51878), supply_current met (4.88834), device_stress met (1.184688), tail_headroom met (168.3093)
     - tail_v 0.91169, core_supply_a -0.0030486, ibias_v 0.3687, tail_vsd_mv 168.31, tail_ratio 0.80421, vstress_max_v 1.1847, f_ghz 2.5188, f_tank_ghz 2.5189, div_err_pct 0.003747, amp_mv 933.12, idd_ma 4.8883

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

