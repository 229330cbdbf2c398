Crossing runs
=============

Command: ``python3 bench/crossings.py --workers 8``
Run on 2026-12-26 with chasp_pump, chasp_mirror, chasp_buf extracted from the drawn core (capacitance only) and the other blocks as schematics, from this commit's tree.

Corners beside the locked ones (process, supply, temperature, rppd, cap_cmim):

- ss_hot_low: ss, 1.08 V, 105 C, res wcs, cap wcs
- ff_cold_high: ff, 1.32 V, -40 C, res bcs, cap bcs
- ff_hot_low: ff, 1.08 V, 105 C, res bcs, cap bcs
- sf_cold_low: sf, 1.08 V, -40 C, res typ, cap typ
- fs_cold_low: fs, 1.08 V, -40 C, res typ, cap typ
- tt_res_high_cap_low: tt, 1.2 V, 27 C, res wcs, cap bcs
- tt_res_low_cap_high: tt, 1.2 V, 27 C, res bcs, cap wcs

Benches not run at these corners: charge, function, ontime, power, settle, startup.

ss_hot_low / reset
------------------

::

   reset ss_hot_low temp=-40: up_fall=3.1598e-09, dn_fall=3.1599e-09, up_rise=3.306e-09, dn_rise=3.3057e-09, width_ps=145.72
   reset ss_hot_low temp=105: up_fall=3.1625e-09, dn_fall=3.1626e-09, up_rise=3.3095e-09, dn_rise=3.3091e-09, width_ps=146.54
   row reset_width, met on the schematic: 146.54 ps (at most 150) at ss_hot_low temp=105; 2 values from 145.72 to 146.54

ss_hot_low / currents
---------------------

::

   currents ss_hot_low: iout=-0.00010237..0.00010155, src_p_ff=148.59, src_n_ff=175.42, src_nodes_ff=324.01, mismatch_high_pct=1.5012, range_high_error_pct=2.147, mismatch_low_pct=0.99789, range_low_error_pct=2.1288
   row mismatch_high, met on the schematic: 1.50118 % (at most 4) at ss_hot_low
   row mismatch_low, met on the schematic: 0.99789 % (at most 4) at ss_hot_low
   row mismatch_high_stretch, met on the schematic: 1.50118 % (at most 2) at ss_hot_low
   row mismatch_low_stretch, met on the schematic: 0.99789 % (at most 2) at ss_hot_low
   row range_high, met on the schematic: 2.147 % (at most 10) at ss_hot_low
   row range_low, met on the schematic: 2.1288 % (at most 10) at ss_hot_low

ss_hot_low / buffer
-------------------

::

   buffer ss_hot_low: unity_hz=9.0692e+06..1.3962e+07, phase_cross=-94.281..-91.985, coupling_f=3.7765e-13..5.8244e-13, phase_margin_deg=85.719..88.015, unity_gain_mhz=9.0692..13.962, dc_gain_db=75.753..83.886, coupling_ff=377.65..582.44, gm_ms=337.37..980.46, dum_minus_out_mv=0.020686..1.074
   row buffer_pm, met: 85.7193 deg (at least 55) at ss_hot_low; 3 values from 85.719 to 88.015

ss_hot_low / offset
-------------------

::

   offset ss_hot_low vout=0.4: q=-2.2734e-15..4.0998e-16, dum_avg=0.40012, out_avg=0.4, dum_minus_out_mv=0.123, spo_ps=6.5208, lag_at_zero_ps=6.5208
   offset ss_hot_low vout=0.55: q=-2.0754e-15..6.5848e-16, dum_avg=0.55018, out_avg=0.55, dum_minus_out_mv=0.1776, spo_ps=4.8032, lag_at_zero_ps=4.8032
   offset ss_hot_low vout=0.7: q=-1.9816e-15..7.7892e-16, dum_avg=0.70035, out_avg=0.7, dum_minus_out_mv=0.3538, spo_ps=4.5114, lag_at_zero_ps=4.5114
   row offset, missed on the schematic: 6.52076 ps (at most 6) at ss_hot_low vout=0.4; 3 values from 4.5114 to 6.5208, 1 outside
   row offset_stretch, missed on the schematic: 6.52076 ps (at most 3) at ss_hot_low vout=0.4; 3 values from 4.5114 to 6.5208, 3 outside
   run failed (exit 1): offset ss_hot_low vout=0.55: q=-2.0754e-15..6.5848e-16, dum_avg=0.55018, out_avg=0.55, dum_minus_out_mv=0.1776, spo_ps=4.8032, lag_at_zero_ps=4.8032 | offset ss_hot_low vout=0.7: q=-1.9816e-15..7.7892e-16, dum_avg=0.70035, out_avg=0.7, dum_minus_out_mv=0.3538, spo_ps=4.5114, lag_at_zero_ps=4.5114 | row offset, missed on the schematic: 6.52076 ps (at most 6) at ss_hot_low vout=0.4; 3 values from 4.5114 to 6.5208, 1 outside | row offset_stretch, missed on the schematic: 6.52076 ps (at most 3) at ss_hot_low vout=0.4; 3 values from 4.5114 to 6.5208, 3 outside | Not a sign-off. Schematic of chasp_pfd, chasp_drv; runs in build/crossings/ss_hot_low/offset/spec

ff_cold_high / reset
--------------------

::

   reset ff_cold_high temp=-40: up_fall=3.0844e-09, dn_fall=3.0845e-09, up_rise=3.1503e-09, dn_rise=3.1501e-09, width_ps=65.59
   reset ff_cold_high temp=105: up_fall=3.09e-09, dn_fall=3.09e-09, up_rise=3.1613e-09, dn_rise=3.1611e-09, width_ps=71.1
   row reset_width, met on the schematic: 71.1 ps (at most 150) at ff_cold_high temp=105; 2 values from 65.59 to 71.1

ff_cold_high / currents
-----------------------

::

   currents ff_cold_high: iout=-0.00010151..0.00010115, src_p_ff=93.962, src_n_ff=140.79, src_nodes_ff=234.76, mismatch_high_pct=0.47004, range_high_error_pct=1.332, mismatch_low_pct=0.34152, range_low_error_pct=1.3044
   row mismatch_high, met on the schematic: 0.470045 % (at most 4) at ff_cold_high
   row mismatch_low, met on the schematic: 0.34152 % (at most 4) at ff_cold_high
   row mismatch_high_stretch, met on the schematic: 0.470045 % (at most 2) at ff_cold_high
   row mismatch_low_stretch, met on the schematic: 0.34152 % (at most 2) at ff_cold_high
   row range_high, met on the schematic: 1.332 % (at most 10) at ff_cold_high
   row range_low, met on the schematic: 1.3044 % (at most 10) at ff_cold_high

ff_cold_high / buffer
---------------------

::

   buffer ff_cold_high: unity_hz=3.7672e+07..4.1216e+07, phase_cross=-102.4..-100.83, coupling_f=6.7284e-13..6.9499e-13, phase_margin_deg=77.604..79.17, unity_gain_mhz=37.672..41.216, dc_gain_db=86.034..86.696, coupling_ff=672.84..694.99, gm_ms=1517.5..1572.1, dum_minus_out_mv=0.01352..0.16801
   row buffer_pm, met: 77.6042 deg (at least 55) at ff_cold_high; 3 values from 77.604 to 79.17

ff_cold_high / offset
---------------------

::

   offset ff_cold_high vout=0.4: q=-8.1591e-16..1.7446e-15, dum_avg=0.40006, out_avg=0.4, dum_minus_out_mv=0.0634, spo_ps=3.2531, lag_at_zero_ps=-3.2531
   offset ff_cold_high vout=0.55: q=-1.1933e-15..1.4514e-15, dum_avg=0.55006, out_avg=0.55, dum_minus_out_mv=0.0589, spo_ps=0.70142, lag_at_zero_ps=-0.70142
   offset ff_cold_high vout=0.7: q=-2.2313e-15..5.0019e-16, dum_avg=0.70008, out_avg=0.7, dum_minus_out_mv=0.0791, spo_ps=5.9292, lag_at_zero_ps=5.9292
   row offset, met on the schematic: 5.92917 ps (at most 6) at ff_cold_high vout=0.7; 3 values from 0.70142 to 5.9292
   row offset_stretch, missed on the schematic: 5.92917 ps (at most 3) at ff_cold_high vout=0.7; 3 values from 0.70142 to 5.9292, 2 outside

ff_hot_low / reset
------------------

::

   reset ff_hot_low temp=-40: up_fall=3.1136e-09, dn_fall=3.1137e-09, up_rise=3.2124e-09, dn_rise=3.2121e-09, width_ps=98.45
   reset ff_hot_low temp=105: up_fall=3.1148e-09, dn_fall=3.1148e-09, up_rise=3.2143e-09, dn_rise=3.214e-09, width_ps=99.23
   row reset_width, met on the schematic: 99.23 ps (at most 150) at ff_hot_low temp=105; 2 values from 98.45 to 99.23

ff_hot_low / currents
---------------------

::

   currents ff_hot_low: iout=-0.00010585..0.00010504, src_p_ff=115.98, src_n_ff=146, src_nodes_ff=261.98, mismatch_high_pct=1.3514, range_high_error_pct=5.526, mismatch_low_pct=1.5295, range_low_error_pct=5.588
   row mismatch_high, met on the schematic: 1.35142 % (at most 4) at ff_hot_low
   row mismatch_low, met on the schematic: 1.52947 % (at most 4) at ff_hot_low
   row mismatch_high_stretch, met on the schematic: 1.35142 % (at most 2) at ff_hot_low
   row mismatch_low_stretch, met on the schematic: 1.52947 % (at most 2) at ff_hot_low
   row range_high, met on the schematic: 5.526 % (at most 10) at ff_hot_low
   row range_low, met on the schematic: 5.588 % (at most 10) at ff_hot_low

ff_hot_low / buffer
-------------------

::

   buffer ff_hot_low: unity_hz=1.3926e+07..1.713e+07, phase_cross=-102.09..-99.648, coupling_f=5.2028e-13..6.3705e-13, phase_margin_deg=77.909..80.352, unity_gain_mhz=13.926..17.13, dc_gain_db=75.385..80.326, coupling_ff=520.28..637.05, gm_ms=339.75..617.78, dum_minus_out_mv=0.018795..1.505
   row buffer_pm, met: 77.909 deg (at least 55) at ff_hot_low; 3 values from 77.909 to 80.352

ff_hot_low / offset
-------------------

::

   offset ff_hot_low vout=0.4: q=-2.1598e-15..5.0719e-16, dum_avg=0.40011, out_avg=0.4, dum_minus_out_mv=0.1094, spo_ps=6.5535, lag_at_zero_ps=6.5535
   offset ff_hot_low vout=0.55: q=-2.4112e-15..3.7359e-16, dum_avg=0.55013, out_avg=0.55, dum_minus_out_mv=0.134, spo_ps=7.4905, lag_at_zero_ps=7.4905
   offset ff_hot_low vout=0.7: q=-2.2867e-15..5.7925e-16, dum_avg=0.70025, out_avg=0.7, dum_minus_out_mv=0.2536, spo_ps=6.3019, lag_at_zero_ps=6.3019
   row offset, missed on the schematic: 7.49047 ps (at most 6) at ff_hot_low vout=0.55; 3 values from 6.3019 to 7.4905, 3 outside
   row offset_stretch, missed on the schematic: 7.49047 ps (at most 3) at ff_hot_low vout=0.55; 3 values from 6.3019 to 7.4905, 3 outside
   run failed (exit 1): offset ff_hot_low vout=0.55: q=-2.4112e-15..3.7359e-16, dum_avg=0.55013, out_avg=0.55, dum_minus_out_mv=0.134, spo_ps=7.4905, lag_at_zero_ps=7.4905 | offset ff_hot_low vout=0.7: q=-2.2867e-15..5.7925e-16, dum_avg=0.70025, out_avg=0.7, dum_minus_out_mv=0.2536, spo_ps=6.3019, lag_at_zero_ps=6.3019 | row offset, missed on the schematic: 7.49047 ps (at most 6) at ff_hot_low vout=0.55; 3 values from 6.3019 to 7.4905, 3 outside | row offset_stretch, missed on the schematic: 7.49047 ps (at most 3) at ff_hot_low vout=0.55; 3 values from 6.3019 to 7.4905, 3 outside | Not a sign-off. Schematic of chasp_pfd, chasp_drv; runs in build/crossings/ff_hot_low/offset/spec

sf_cold_low / reset
-------------------

::

   reset sf_cold_low temp=-40: up_fall=3.1357e-09, dn_fall=3.1358e-09, up_rise=3.2523e-09, dn_rise=3.2521e-09, width_ps=116.33
   reset sf_cold_low temp=105: up_fall=3.1362e-09, dn_fall=3.1363e-09, up_rise=3.253e-09, dn_rise=3.2527e-09, width_ps=116.45
   row reset_width, met on the schematic: 116.45 ps (at most 150) at sf_cold_low temp=105; 2 values from 116.33 to 116.45

sf_cold_low / currents
----------------------

::

   currents sf_cold_low: iout=-0.00010137..0.00010108, src_p_ff=111.93, src_n_ff=146.19, src_nodes_ff=258.12, mismatch_high_pct=0.47463, range_high_error_pct=1.347, mismatch_low_pct=0.47734, range_low_error_pct=1.3608
   row mismatch_high, met on the schematic: 0.474632 % (at most 4) at sf_cold_low
   row mismatch_low, met on the schematic: 0.47734 % (at most 4) at sf_cold_low
   row mismatch_high_stretch, met on the schematic: 0.474632 % (at most 2) at sf_cold_low
   row mismatch_low_stretch, met on the schematic: 0.47734 % (at most 2) at sf_cold_low
   row range_high, met on the schematic: 1.347 % (at most 10) at sf_cold_low
   row range_low, met on the schematic: 1.3608 % (at most 10) at sf_cold_low

sf_cold_low / buffer
--------------------

::

   buffer sf_cold_low: unity_hz=1.6911e+07..3.3622e+07, phase_cross=-99.116..-87.656, coupling_f=3.6757e-13..6.5905e-13, phase_margin_deg=80.884..92.344, unity_gain_mhz=16.911..33.622, dc_gain_db=74.827..83.905, coupling_ff=367.57..659.05, gm_ms=372.66..1149.6, dum_minus_out_mv=0.029494..0.90105
   row buffer_pm, met: 80.8842 deg (at least 55) at sf_cold_low; 3 values from 80.884 to 92.344

sf_cold_low / offset
--------------------

::

   offset sf_cold_low vout=0.4: q=-1.9452e-15..6.9755e-16, dum_avg=0.40011, out_avg=0.4, dum_minus_out_mv=0.1124, spo_ps=4.2998, lag_at_zero_ps=4.2998
   offset sf_cold_low vout=0.55: q=-2.1937e-15..5.2479e-16, dum_avg=0.55016, out_avg=0.55, dum_minus_out_mv=0.1604, spo_ps=5.7357, lag_at_zero_ps=5.7357
   offset sf_cold_low vout=0.7: q=-2.2298e-15..6.1529e-16, dum_avg=0.70041, out_avg=0.7, dum_minus_out_mv=0.4137, spo_ps=5.2828, lag_at_zero_ps=5.2828
   row offset, met on the schematic: 5.73568 ps (at most 6) at sf_cold_low vout=0.55; 3 values from 4.2998 to 5.7357
   row offset_stretch, missed on the schematic: 5.73568 ps (at most 3) at sf_cold_low vout=0.55; 3 values from 4.2998 to 5.7357, 3 outside

fs_cold_low / reset
-------------------

::

   reset fs_cold_low temp=-40: up_fall=3.1324e-09, dn_fall=3.1325e-09, up_rise=3.2601e-09, dn_rise=3.2597e-09, width_ps=127.28
   reset fs_cold_low temp=105: up_fall=3.1336e-09, dn_fall=3.1337e-09, up_rise=3.2634e-09, dn_rise=3.263e-09, width_ps=129.27
   row reset_width, met on the schematic: 129.27 ps (at most 150) at fs_cold_low temp=105; 2 values from 127.28 to 129.27

fs_cold_low / currents
----------------------

::

   currents fs_cold_low: iout=-0.00010145..0.00010097, src_p_ff=120.62, src_n_ff=143.67, src_nodes_ff=264.29, mismatch_high_pct=0.65469, range_high_error_pct=1.434, mismatch_low_pct=0.64157, range_low_error_pct=1.4032
   row mismatch_high, met on the schematic: 0.654687 % (at most 4) at fs_cold_low
   row mismatch_low, met on the schematic: 0.641573 % (at most 4) at fs_cold_low
   row mismatch_high_stretch, met on the schematic: 0.654687 % (at most 2) at fs_cold_low
   row mismatch_low_stretch, met on the schematic: 0.641573 % (at most 2) at fs_cold_low
   row range_high, met on the schematic: 1.434 % (at most 10) at fs_cold_low
   row range_low, met on the schematic: 1.4032 % (at most 10) at fs_cold_low

fs_cold_low / buffer
--------------------

::

   buffer fs_cold_low: unity_hz=1.6086e+07..3.2497e+07, phase_cross=-98.678..-87.955, coupling_f=3.4813e-13..6.4668e-13, phase_margin_deg=81.322..92.045, unity_gain_mhz=16.086..32.497, dc_gain_db=75.495..84.767, coupling_ff=348.13..646.68, gm_ms=390.14..1238.1, dum_minus_out_mv=0.02957..0.86927
   row buffer_pm, met: 81.322 deg (at least 55) at fs_cold_low; 3 values from 81.322 to 92.045

fs_cold_low / offset
--------------------

::

   offset fs_cold_low vout=0.4: q=-1.2035e-15..1.2873e-15, dum_avg=0.40012, out_avg=0.4, dum_minus_out_mv=0.1161, spo_ps=0.64641, lag_at_zero_ps=-0.64641
   offset fs_cold_low vout=0.55: q=-1.349e-15..1.183e-15, dum_avg=0.55021, out_avg=0.55, dum_minus_out_mv=0.2149, spo_ps=0.38911, lag_at_zero_ps=0.38911
   offset fs_cold_low vout=0.7: q=-1.2813e-15..1.3328e-15, dum_avg=0.70039, out_avg=0.7, dum_minus_out_mv=0.3938, spo_ps=0.48947, lag_at_zero_ps=-0.48947
   row offset, met on the schematic: 0.646409 ps (at most 6) at fs_cold_low vout=0.4; 3 values from 0.38911 to 0.64641
   row offset_stretch, met on the schematic: 0.646409 ps (at most 3) at fs_cold_low vout=0.4; 3 values from 0.38911 to 0.64641

tt_res_high_cap_low / reset
---------------------------

::

   reset tt_res_high_cap_low temp=-40: up_fall=3.11e-09, dn_fall=3.11e-09, up_rise=3.2054e-09, dn_rise=3.2052e-09, width_ps=95.14
   reset tt_res_high_cap_low temp=105: up_fall=3.1146e-09, dn_fall=3.1146e-09, up_rise=3.2155e-09, dn_rise=3.2152e-09, width_ps=100.56
   row reset_width, met on the schematic: 100.56 ps (at most 150) at tt_res_high_cap_low temp=105; 2 values from 95.14 to 100.56

tt_res_high_cap_low / currents
------------------------------

::

   currents tt_res_high_cap_low: iout=-0.00010153..0.00010075, src_p_ff=101.49, src_n_ff=138.76, src_nodes_ff=240.26, mismatch_high_pct=1.0047, range_high_error_pct=1.425, mismatch_low_pct=0.91468, range_low_error_pct=1.4524
   row mismatch_high, met on the schematic: 1.00471 % (at most 4) at tt_res_high_cap_low
   row mismatch_low, met on the schematic: 0.914684 % (at most 4) at tt_res_high_cap_low
   row mismatch_high_stretch, met on the schematic: 1.00471 % (at most 2) at tt_res_high_cap_low
   row mismatch_low_stretch, met on the schematic: 0.914684 % (at most 2) at tt_res_high_cap_low
   row range_high, met on the schematic: 1.425 % (at most 10) at tt_res_high_cap_low
   row range_low, met on the schematic: 1.4524 % (at most 10) at tt_res_high_cap_low

tt_res_high_cap_low / buffer
----------------------------

::

   buffer tt_res_high_cap_low: unity_hz=2.2841e+07..2.9315e+07, phase_cross=-96.882..-92.089, coupling_f=5.2338e-13..6.2509e-13, phase_margin_deg=83.118..87.911, unity_gain_mhz=22.841..29.315, dc_gain_db=82.851..86.738, coupling_ff=523.38..625.09, gm_ms=817.26..1414.8, dum_minus_out_mv=0.011156..0.34499
   row buffer_pm, met: 83.1176 deg (at least 55) at tt_res_high_cap_low; 3 values from 83.118 to 87.911

tt_res_high_cap_low / offset
----------------------------

::

   offset tt_res_high_cap_low vout=0.4: q=-1.2989e-15..1.1775e-15, dum_avg=0.40009, out_avg=0.4, dum_minus_out_mv=0.0889, spo_ps=0.19993, lag_at_zero_ps=0.19993
   offset tt_res_high_cap_low vout=0.55: q=-1.6086e-15..9.1879e-16, dum_avg=0.55009, out_avg=0.55, dum_minus_out_mv=0.0885, spo_ps=2.411, lag_at_zero_ps=2.411
   offset tt_res_high_cap_low vout=0.7: q=-1.912e-15..7.2333e-16, dum_avg=0.70013, out_avg=0.7, dum_minus_out_mv=0.1324, spo_ps=4.7425, lag_at_zero_ps=4.7425
   row offset, met on the schematic: 4.74255 ps (at most 6) at tt_res_high_cap_low vout=0.7; 3 values from 0.19993 to 4.7425
   row offset_stretch, missed on the schematic: 4.74255 ps (at most 3) at tt_res_high_cap_low vout=0.7; 3 values from 0.19993 to 4.7425, 1 outside

tt_res_low_cap_high / reset
---------------------------

::

   reset tt_res_low_cap_high temp=-40: up_fall=3.11e-09, dn_fall=3.11e-09, up_rise=3.2054e-09, dn_rise=3.2052e-09, width_ps=95.14
   reset tt_res_low_cap_high temp=105: up_fall=3.1146e-09, dn_fall=3.1146e-09, up_rise=3.2155e-09, dn_rise=3.2152e-09, width_ps=100.56
   row reset_width, met on the schematic: 100.56 ps (at most 150) at tt_res_low_cap_high temp=105; 2 values from 95.14 to 100.56

tt_res_low_cap_high / currents
------------------------------

::

   currents tt_res_low_cap_high: iout=-0.00010152..0.00010073, src_p_ff=99.67, src_n_ff=134.57, src_nodes_ff=234.24, mismatch_high_pct=0.98896, range_high_error_pct=1.428, mismatch_low_pct=0.77951, range_low_error_pct=1.396
   row mismatch_high, met on the schematic: 0.988957 % (at most 4) at tt_res_low_cap_high
   row mismatch_low, met on the schematic: 0.779506 % (at most 4) at tt_res_low_cap_high
   row mismatch_high_stretch, met on the schematic: 0.988957 % (at most 2) at tt_res_low_cap_high
   row mismatch_low_stretch, met on the schematic: 0.779506 % (at most 2) at tt_res_low_cap_high
   row range_high, met on the schematic: 1.428 % (at most 10) at tt_res_low_cap_high
   row range_low, met on the schematic: 1.396 % (at most 10) at tt_res_low_cap_high

tt_res_low_cap_high / buffer
----------------------------

::

   buffer tt_res_low_cap_high: unity_hz=1.6019e+07..1.9451e+07, phase_cross=-93.615..-92.004, coupling_f=5.2128e-13..6.2309e-13, phase_margin_deg=86.385..87.996, unity_gain_mhz=16.019..19.451, dc_gain_db=82.851..86.738, coupling_ff=521.28..623.09, gm_ms=817.26..1414.8, dum_minus_out_mv=0.011156..0.34499
   row buffer_pm, met: 86.3851 deg (at least 55) at tt_res_low_cap_high; 3 values from 86.385 to 87.996

tt_res_low_cap_high / offset
----------------------------

::

   offset tt_res_low_cap_high vout=0.4: q=-1.3095e-15..1.1756e-15, dum_avg=0.40009, out_avg=0.4, dum_minus_out_mv=0.0851, spo_ps=0.27537, lag_at_zero_ps=0.27537
   offset tt_res_low_cap_high vout=0.55: q=-1.6177e-15..9.1824e-16, dum_avg=0.55009, out_avg=0.55, dum_minus_out_mv=0.0867, spo_ps=2.4393, lag_at_zero_ps=2.4393
   offset tt_res_low_cap_high vout=0.7: q=-1.9191e-15..7.2477e-16, dum_avg=0.70013, out_avg=0.7, dum_minus_out_mv=0.1327, spo_ps=4.7505, lag_at_zero_ps=4.7505
   row offset, met on the schematic: 4.75052 ps (at most 6) at tt_res_low_cap_high vout=0.7; 3 values from 0.27537 to 4.7505
   row offset_stretch, missed on the schematic: 4.75052 ps (at most 3) at tt_res_low_cap_high vout=0.7; 3 values from 0.27537 to 4.7505, 1 outside

Rows missed or runs failed: 10.
