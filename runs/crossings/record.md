Crossing runs
=============

Command: ``python3 bench/crossings.py --workers 6``
Run on 2026-12-25 with chasp_pump, chasp_mirror, chasp_buf extracted from the drawn core (capacitance only) and the other blocks as schematics, from this commit's tree.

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

   reset ss_hot_low temp=-40: up_fall=7.1597e-09, dn_fall=7.1599e-09, up_rise=7.3062e-09, dn_rise=7.3059e-09, width_ps=146
   reset ss_hot_low temp=105: up_fall=7.1624e-09, dn_fall=7.1625e-09, up_rise=7.3098e-09, dn_rise=7.3094e-09, width_ps=146.9
   row reset_width, met on the schematic: 146.9 ps (at most 150) at ss_hot_low temp=105; 2 values from 146 to 146.9

ss_hot_low / currents
---------------------

::

   currents ss_hot_low: iout=-0.00010162..0.00010097, src_p_ff=149.87, src_n_ff=167.44, src_nodes_ff=317.31, mismatch_high_pct=1.3702, range_high_error_pct=1.41, mismatch_low_pct=0.857, range_low_error_pct=1.412
   row mismatch_high, met on the schematic: 1.37017 % (at most 4) at ss_hot_low
   row mismatch_low, met on the schematic: 0.857004 % (at most 4) at ss_hot_low
   row mismatch_high_stretch, met on the schematic: 1.37017 % (at most 2) at ss_hot_low
   row mismatch_low_stretch, met on the schematic: 0.857004 % (at most 2) at ss_hot_low
   row range_high, met on the schematic: 1.41 % (at most 10) at ss_hot_low
   row range_low, met on the schematic: 1.412 % (at most 10) at ss_hot_low

ss_hot_low / buffer
-------------------

::

   buffer ss_hot_low: unity_hz=1.0973e+07..1.4043e+07, phase_cross=-95.282..-93.14, coupling_f=4.6774e-13..5.9291e-13, phase_margin_deg=84.718..86.861, unity_gain_mhz=10.973..14.043, dc_gain_db=86.108..91.24, coupling_ff=467.74..592.91, gm_ms=1151.4..2195.8, dum_minus_out_mv=-0.018977..0.2391
   row buffer_pm, met: 84.7176 deg (at least 55) at ss_hot_low; 3 values from 84.718 to 86.861

ss_hot_low / offset
-------------------

::

   offset ss_hot_low vout=0.4: q=-2.1805e-15..4.8094e-16, dum_avg=0.40004, out_avg=0.4, dum_minus_out_mv=0.039, spo_ps=5.9762, lag_at_zero_ps=5.9762
   offset ss_hot_low vout=0.55: q=-2.0546e-15..6.6459e-16, dum_avg=0.55003, out_avg=0.55, dum_minus_out_mv=0.0333, spo_ps=4.734, lag_at_zero_ps=4.734
   offset ss_hot_low vout=0.7: q=-1.976e-15..7.5753e-16, dum_avg=0.70003, out_avg=0.7, dum_minus_out_mv=0.0301, spo_ps=4.6136, lag_at_zero_ps=4.6136
   row offset, met on the schematic: 5.97623 ps (at most 6) at ss_hot_low vout=0.4; 3 values from 4.6136 to 5.9762
   row offset_stretch, missed on the schematic: 5.97623 ps (at most 3) at ss_hot_low vout=0.4; 3 values from 4.6136 to 5.9762, 3 outside

ff_cold_high / reset
--------------------

::

   reset ff_cold_high temp=-40: up_fall=7.0844e-09, dn_fall=7.0845e-09, up_rise=7.1503e-09, dn_rise=7.1501e-09, width_ps=65.59
   reset ff_cold_high temp=105: up_fall=7.09e-09, dn_fall=7.09e-09, up_rise=7.1613e-09, dn_rise=7.1611e-09, width_ps=71.1
   row reset_width, met on the schematic: 71.1 ps (at most 150) at ff_cold_high temp=105; 2 values from 65.59 to 71.1

ff_cold_high / currents
-----------------------

::

   currents ff_cold_high: iout=-0.00010075..0.00010071, src_p_ff=94.129, src_n_ff=150.88, src_nodes_ff=245, mismatch_high_pct=0.27153, range_high_error_pct=0.643, mismatch_low_pct=0.26613, range_low_error_pct=0.6284
   row mismatch_high, met on the schematic: 0.271532 % (at most 4) at ff_cold_high
   row mismatch_low, met on the schematic: 0.266125 % (at most 4) at ff_cold_high
   row mismatch_high_stretch, met on the schematic: 0.271532 % (at most 2) at ff_cold_high
   row mismatch_low_stretch, met on the schematic: 0.266125 % (at most 2) at ff_cold_high
   row range_high, met on the schematic: 0.643 % (at most 10) at ff_cold_high
   row range_low, met on the schematic: 0.6284 % (at most 10) at ff_cold_high

ff_cold_high / buffer
---------------------

::

   buffer ff_cold_high: unity_hz=3.5818e+07..4.0488e+07, phase_cross=-104.82..-102.25, coupling_f=6.6657e-13..7.0167e-13, phase_margin_deg=75.181..77.752, unity_gain_mhz=35.818..40.487, dc_gain_db=98.343..99.168, coupling_ff=666.57..701.67, gm_ms=6706..6857, dum_minus_out_mv=-0.011118..0.026107
   row buffer_pm, met: 75.1815 deg (at least 55) at ff_cold_high; 3 values from 75.181 to 77.752

ff_cold_high / offset
---------------------

::

   offset ff_cold_high vout=0.4: q=-8.0076e-16..1.8104e-15, dum_avg=0.39999, out_avg=0.4, dum_minus_out_mv=-0.0086, spo_ps=3.4928, lag_at_zero_ps=-3.4928
   offset ff_cold_high vout=0.55: q=-1.2098e-15..1.4909e-15, dum_avg=0.54999, out_avg=0.55, dum_minus_out_mv=-0.0125, spo_ps=0.7519, lag_at_zero_ps=-0.7519
   offset ff_cold_high vout=0.7: q=-2.28e-15..5.1457e-16, dum_avg=0.70001, out_avg=0.7, dum_minus_out_mv=0.0061, spo_ps=5.9094, lag_at_zero_ps=5.9094
   row offset, met on the schematic: 5.90939 ps (at most 6) at ff_cold_high vout=0.7; 3 values from 0.7519 to 5.9094
   row offset_stretch, missed on the schematic: 5.90939 ps (at most 3) at ff_cold_high vout=0.7; 3 values from 0.7519 to 5.9094, 2 outside

ff_hot_low / reset
------------------

::

   reset ff_hot_low temp=-40: up_fall=7.1136e-09, dn_fall=7.1137e-09, up_rise=7.2124e-09, dn_rise=7.2121e-09, width_ps=98.45
   reset ff_hot_low temp=105: up_fall=7.1148e-09, dn_fall=7.1148e-09, up_rise=7.2143e-09, dn_rise=7.214e-09, width_ps=99.23
   row reset_width, met on the schematic: 99.23 ps (at most 150) at ff_hot_low temp=105; 2 values from 98.45 to 99.23

ff_hot_low / currents
---------------------

::

   currents ff_hot_low: iout=-0.00010515..0.0001046, src_p_ff=116.66, src_n_ff=152.02, src_nodes_ff=268.68, mismatch_high_pct=1.1932, range_high_error_pct=4.875, mismatch_low_pct=1.3712, range_low_error_pct=4.9888
   row mismatch_high, met on the schematic: 1.19317 % (at most 4) at ff_hot_low
   row mismatch_low, met on the schematic: 1.37121 % (at most 4) at ff_hot_low
   row mismatch_high_stretch, met on the schematic: 1.19317 % (at most 2) at ff_hot_low
   row mismatch_low_stretch, met on the schematic: 1.37121 % (at most 2) at ff_hot_low
   row range_high, met on the schematic: 4.875 % (at most 10) at ff_hot_low
   row range_low, met on the schematic: 4.9888 % (at most 10) at ff_hot_low

ff_hot_low / buffer
-------------------

::

   buffer ff_hot_low: unity_hz=1.5884e+07..1.7265e+07, phase_cross=-103.01..-101.29, coupling_f=5.9656e-13..6.463e-13, phase_margin_deg=76.985..78.706, unity_gain_mhz=15.884..17.265, dc_gain_db=82.296..84.535, coupling_ff=596.56..646.3, gm_ms=807.75..998.3, dum_minus_out_mv=-0.023256..0.48324
   row buffer_pm, met: 76.9853 deg (at least 55) at ff_hot_low; 3 values from 76.985 to 78.706

ff_hot_low / offset
-------------------

::

   offset ff_hot_low vout=0.4: q=-2.1116e-15..5.6132e-16, dum_avg=0.40002, out_avg=0.4, dum_minus_out_mv=0.0171, spo_ps=6.1448, lag_at_zero_ps=6.1448
   offset ff_hot_low vout=0.55: q=-2.4231e-15..3.7738e-16, dum_avg=0.55003, out_avg=0.55, dum_minus_out_mv=0.0287, spo_ps=7.4816, lag_at_zero_ps=7.4816
   offset ff_hot_low vout=0.7: q=-2.2909e-15..5.8105e-16, dum_avg=0.70004, out_avg=0.7, dum_minus_out_mv=0.0361, spo_ps=6.2985, lag_at_zero_ps=6.2985
   row offset, missed on the schematic: 7.48158 ps (at most 6) at ff_hot_low vout=0.55; 3 values from 6.1448 to 7.4816, 3 outside
   row offset_stretch, missed on the schematic: 7.48158 ps (at most 3) at ff_hot_low vout=0.55; 3 values from 6.1448 to 7.4816, 3 outside
   run failed (exit 1): offset ff_hot_low vout=0.55: q=-2.4231e-15..3.7738e-16, dum_avg=0.55003, out_avg=0.55, dum_minus_out_mv=0.0287, spo_ps=7.4816, lag_at_zero_ps=7.4816 | offset ff_hot_low vout=0.7: q=-2.2909e-15..5.8105e-16, dum_avg=0.70004, out_avg=0.7, dum_minus_out_mv=0.0361, spo_ps=6.2985, lag_at_zero_ps=6.2985 | row offset, missed on the schematic: 7.48158 ps (at most 6) at ff_hot_low vout=0.55; 3 values from 6.1448 to 7.4816, 3 outside | row offset_stretch, missed on the schematic: 7.48158 ps (at most 3) at ff_hot_low vout=0.55; 3 values from 6.1448 to 7.4816, 3 outside | Not a sign-off. Schematic of chasp_pfd, chasp_drv; runs in build/crossings/ff_hot_low/offset/spec

sf_cold_low / reset
-------------------

::

   reset sf_cold_low temp=-40: up_fall=7.1357e-09, dn_fall=7.1358e-09, up_rise=7.2524e-09, dn_rise=7.2521e-09, width_ps=116.35
   reset sf_cold_low temp=105: up_fall=7.1362e-09, dn_fall=7.1363e-09, up_rise=7.2531e-09, dn_rise=7.2528e-09, width_ps=116.48
   row reset_width, met on the schematic: 116.48 ps (at most 150) at sf_cold_low temp=105; 2 values from 116.35 to 116.48

sf_cold_low / currents
----------------------

::

   currents sf_cold_low: iout=-0.00010046..0.00010044, src_p_ff=111.54, src_n_ff=158.75, src_nodes_ff=270.29, mismatch_high_pct=0.15142, range_high_error_pct=0.421, mismatch_low_pct=0.38081, range_low_error_pct=0.5548
   row mismatch_high, met on the schematic: 0.151422 % (at most 4) at sf_cold_low
   row mismatch_low, met on the schematic: 0.380807 % (at most 4) at sf_cold_low
   row mismatch_high_stretch, met on the schematic: 0.151422 % (at most 2) at sf_cold_low
   row mismatch_low_stretch, met on the schematic: 0.380807 % (at most 2) at sf_cold_low
   row range_high, met on the schematic: 0.421 % (at most 10) at sf_cold_low
   row range_low, met on the schematic: 0.5548 % (at most 10) at sf_cold_low

sf_cold_low / buffer
--------------------

::

   buffer sf_cold_low: unity_hz=2.2434e+07..3.4661e+07, phase_cross=-101.63..-91.042, coupling_f=4.8892e-13..6.6094e-13, phase_margin_deg=78.367..88.958, unity_gain_mhz=22.434..34.661, dc_gain_db=90.895..97.974, coupling_ff=488.92..660.93, gm_ms=2404.9..6076.7, dum_minus_out_mv=-0.010531..0.094412
   row buffer_pm, met: 78.367 deg (at least 55) at sf_cold_low; 3 values from 78.367 to 88.958

sf_cold_low / offset
--------------------

::

   offset sf_cold_low vout=0.4: q=-1.9189e-15..7.5555e-16, dum_avg=0.40001, out_avg=0.4, dum_minus_out_mv=0.0059, spo_ps=3.9653, lag_at_zero_ps=3.9653
   offset sf_cold_low vout=0.55: q=-2.1802e-15..5.6899e-16, dum_avg=0.55001, out_avg=0.55, dum_minus_out_mv=0.0092, spo_ps=5.4642, lag_at_zero_ps=5.4642
   offset sf_cold_low vout=0.7: q=-2.222e-15..6.3439e-16, dum_avg=0.70003, out_avg=0.7, dum_minus_out_mv=0.0337, spo_ps=5.1692, lag_at_zero_ps=5.1692
   row offset, met on the schematic: 5.46415 ps (at most 6) at sf_cold_low vout=0.55; 3 values from 3.9653 to 5.4642
   row offset_stretch, missed on the schematic: 5.46415 ps (at most 3) at sf_cold_low vout=0.55; 3 values from 3.9653 to 5.4642, 3 outside

fs_cold_low / reset
-------------------

::

   reset fs_cold_low temp=-40: up_fall=7.1324e-09, dn_fall=7.1324e-09, up_rise=7.2601e-09, dn_rise=7.2598e-09, width_ps=127.31
   reset fs_cold_low temp=105: up_fall=7.1336e-09, dn_fall=7.1337e-09, up_rise=7.2635e-09, dn_rise=7.263e-09, width_ps=129.31
   row reset_width, met on the schematic: 129.31 ps (at most 150) at fs_cold_low temp=105; 2 values from 127.31 to 129.31

fs_cold_low / currents
----------------------

::

   currents fs_cold_low: iout=-0.0001006..0.00010036, src_p_ff=120.1, src_n_ff=156.72, src_nodes_ff=276.82, mismatch_high_pct=0.38744, range_high_error_pct=0.545, mismatch_low_pct=0.38362, range_low_error_pct=0.5136
   row mismatch_high, met on the schematic: 0.387437 % (at most 4) at fs_cold_low
   row mismatch_low, met on the schematic: 0.383617 % (at most 4) at fs_cold_low
   row mismatch_high_stretch, met on the schematic: 0.387437 % (at most 2) at fs_cold_low
   row mismatch_low_stretch, met on the schematic: 0.383617 % (at most 2) at fs_cold_low
   row range_high, met on the schematic: 0.545 % (at most 10) at fs_cold_low
   row range_low, met on the schematic: 0.5136 % (at most 10) at fs_cold_low

fs_cold_low / buffer
--------------------

::

   buffer fs_cold_low: unity_hz=1.7963e+07..3.286e+07, phase_cross=-100.71..-89.336, coupling_f=4.0543e-13..6.6266e-13, phase_margin_deg=79.287..90.664, unity_gain_mhz=17.963..32.86, dc_gain_db=89.273..98.621, coupling_ff=405.43..662.66, gm_ms=1875.2..6447.6, dum_minus_out_mv=-0.0083053..0.13015
   row buffer_pm, met: 79.2872 deg (at least 55) at fs_cold_low; 3 values from 79.287 to 90.664

fs_cold_low / offset
--------------------

::

   offset fs_cold_low vout=0.4: q=-1.1602e-15..1.3589e-15, dum_avg=0.39999, out_avg=0.4, dum_minus_out_mv=-0.008, spo_ps=0.51923, lag_at_zero_ps=-0.51923
   offset fs_cold_low vout=0.55: q=-1.332e-15..1.2168e-15, dum_avg=0.54999, out_avg=0.55, dum_minus_out_mv=-0.0056, spo_ps=0.69076, lag_at_zero_ps=0.69076
   offset fs_cold_low vout=0.7: q=-1.2783e-15..1.3478e-15, dum_avg=0.70004, out_avg=0.7, dum_minus_out_mv=0.039, spo_ps=0.50774, lag_at_zero_ps=-0.50774
   row offset, met on the schematic: 0.690762 ps (at most 6) at fs_cold_low vout=0.55; 3 values from 0.50774 to 0.69076
   row offset_stretch, met on the schematic: 0.690762 ps (at most 3) at fs_cold_low vout=0.55; 3 values from 0.50774 to 0.69076

tt_res_high_cap_low / reset
---------------------------

::

   reset tt_res_high_cap_low temp=-40: up_fall=7.11e-09, dn_fall=7.11e-09, up_rise=7.2055e-09, dn_rise=7.2052e-09, width_ps=95.14
   reset tt_res_high_cap_low temp=105: up_fall=7.1146e-09, dn_fall=7.1146e-09, up_rise=7.2155e-09, dn_rise=7.2152e-09, width_ps=100.56
   row reset_width, met on the schematic: 100.56 ps (at most 150) at tt_res_high_cap_low temp=105; 2 values from 95.14 to 100.56

tt_res_high_cap_low / currents
------------------------------

::

   currents tt_res_high_cap_low: iout=-0.00010078..0.00010017, src_p_ff=101.45, src_n_ff=148.39, src_nodes_ff=249.85, mismatch_high_pct=0.81288, range_high_error_pct=0.675, mismatch_low_pct=0.66129, range_low_error_pct=0.608
   row mismatch_high, met on the schematic: 0.812876 % (at most 4) at tt_res_high_cap_low
   row mismatch_low, met on the schematic: 0.661286 % (at most 4) at tt_res_high_cap_low
   row mismatch_high_stretch, met on the schematic: 0.812876 % (at most 2) at tt_res_high_cap_low
   row mismatch_low_stretch, met on the schematic: 0.661286 % (at most 2) at tt_res_high_cap_low
   row range_high, met on the schematic: 0.675 % (at most 10) at tt_res_high_cap_low
   row range_low, met on the schematic: 0.608 % (at most 10) at tt_res_high_cap_low

tt_res_high_cap_low / buffer
----------------------------

::

   buffer tt_res_high_cap_low: unity_hz=2.6898e+07..2.8703e+07, phase_cross=-98.99..-97.477, coupling_f=6.0547e-13..6.378e-13, phase_margin_deg=81.01..82.523, unity_gain_mhz=26.898..28.703, dc_gain_db=95.476..96.678, coupling_ff=605.47..637.8, gm_ms=3752.1..4474.6, dum_minus_out_mv=-0.012928..0.051661
   row buffer_pm, met: 81.0095 deg (at least 55) at tt_res_high_cap_low; 3 values from 81.01 to 82.523

tt_res_high_cap_low / offset
----------------------------

::

   offset tt_res_high_cap_low vout=0.4: q=-1.2773e-15..1.227e-15, dum_avg=0.40002, out_avg=0.4, dum_minus_out_mv=0.0244, spo_ps=0.1232, lag_at_zero_ps=-0.1232
   offset tt_res_high_cap_low vout=0.55: q=-1.6129e-15..9.4389e-16, dum_avg=0.55002, out_avg=0.55, dum_minus_out_mv=0.0194, spo_ps=2.3013, lag_at_zero_ps=2.3013
   offset tt_res_high_cap_low vout=0.7: q=-1.9142e-15..7.4546e-16, dum_avg=0.7, out_avg=0.7, dum_minus_out_mv=-0.0007, spo_ps=4.7694, lag_at_zero_ps=4.7694
   row offset, met on the schematic: 4.76939 ps (at most 6) at tt_res_high_cap_low vout=0.7; 3 values from 0.1232 to 4.7694
   row offset_stretch, missed on the schematic: 4.76939 ps (at most 3) at tt_res_high_cap_low vout=0.7; 3 values from 0.1232 to 4.7694, 1 outside

tt_res_low_cap_high / reset
---------------------------

::

   reset tt_res_low_cap_high temp=-40: up_fall=7.11e-09, dn_fall=7.11e-09, up_rise=7.2055e-09, dn_rise=7.2052e-09, width_ps=95.14
   reset tt_res_low_cap_high temp=105: up_fall=7.1146e-09, dn_fall=7.1146e-09, up_rise=7.2155e-09, dn_rise=7.2152e-09, width_ps=100.56
   row reset_width, met on the schematic: 100.56 ps (at most 150) at tt_res_low_cap_high temp=105; 2 values from 95.14 to 100.56

tt_res_low_cap_high / currents
------------------------------

::

   currents tt_res_low_cap_high: iout=-0.00010077..0.00010026, src_p_ff=99.862, src_n_ff=143.58, src_nodes_ff=243.44, mismatch_high_pct=0.73605, range_high_error_pct=0.672, mismatch_low_pct=0.53737, range_low_error_pct=0.6756
   row mismatch_high, met on the schematic: 0.736052 % (at most 4) at tt_res_low_cap_high
   row mismatch_low, met on the schematic: 0.537369 % (at most 4) at tt_res_low_cap_high
   row mismatch_high_stretch, met on the schematic: 0.736052 % (at most 2) at tt_res_low_cap_high
   row mismatch_low_stretch, met on the schematic: 0.537369 % (at most 2) at tt_res_low_cap_high
   row range_high, met on the schematic: 0.672 % (at most 10) at tt_res_low_cap_high
   row range_low, met on the schematic: 0.6756 % (at most 10) at tt_res_low_cap_high

tt_res_low_cap_high / buffer
----------------------------

::

   buffer tt_res_low_cap_high: unity_hz=1.8213e+07..1.9043e+07, phase_cross=-94.808..-93.59, coupling_f=6.0436e-13..6.3671e-13, phase_margin_deg=85.192..86.41, unity_gain_mhz=18.213..19.043, dc_gain_db=95.474..96.675, coupling_ff=604.36..636.71, gm_ms=3752.1..4474.6, dum_minus_out_mv=-0.012928..0.051661
   row buffer_pm, met: 85.1919 deg (at least 55) at tt_res_low_cap_high; 3 values from 85.192 to 86.41

tt_res_low_cap_high / offset
----------------------------

::

   offset tt_res_low_cap_high vout=0.4: q=-1.2788e-15..1.2172e-15, dum_avg=0.40002, out_avg=0.4, dum_minus_out_mv=0.0228, spo_ps=0.026693, lag_at_zero_ps=-0.026693
   offset tt_res_low_cap_high vout=0.55: q=-1.6107e-15..9.3676e-16, dum_avg=0.55002, out_avg=0.55, dum_minus_out_mv=0.0198, spo_ps=2.3293, lag_at_zero_ps=2.3293
   offset tt_res_low_cap_high vout=0.7: q=-1.9088e-15..7.4224e-16, dum_avg=0.7, out_avg=0.7, dum_minus_out_mv=0.0009, spo_ps=4.7587, lag_at_zero_ps=4.7587
   row offset, met on the schematic: 4.75869 ps (at most 6) at tt_res_low_cap_high vout=0.7; 3 values from 0.026693 to 4.7587
   row offset_stretch, missed on the schematic: 4.75869 ps (at most 3) at tt_res_low_cap_high vout=0.7; 3 values from 0.026693 to 4.7587, 1 outside

Rows missed or runs failed: 8.
