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

   currents ss_hot_low: iout=-0.00010229..0.00010156, src_p_ff=148.59, src_n_ff=175.42, src_nodes_ff=324.01, mismatch_high_pct=1.4394, range_high_error_pct=2.094, mismatch_low_pct=1.009, range_low_error_pct=2.1412
   row mismatch_high, met on the schematic: 1.43943 % (at most 4) at ss_hot_low
   row mismatch_low, met on the schematic: 1.00897 % (at most 4) at ss_hot_low
   row mismatch_high_stretch, met on the schematic: 1.43943 % (at most 2) at ss_hot_low
   row mismatch_low_stretch, met on the schematic: 1.00897 % (at most 2) at ss_hot_low
   row range_high, met on the schematic: 2.094 % (at most 10) at ss_hot_low
   row range_low, met on the schematic: 2.1412 % (at most 10) at ss_hot_low

ss_hot_low / buffer
-------------------

::

   buffer ss_hot_low: unity_hz=8.7327e+06..1.2955e+07, phase_cross=-100.1..-97.094, coupling_f=3.7828e-13..5.8306e-13, phase_margin_deg=79.902..82.906, unity_gain_mhz=8.7327..12.955, dc_gain_db=74.879..82.943, coupling_ff=378.28..583.06, gm_ms=249.55..734.93, dum_minus_out_mv=0.031655..2.0095
   row buffer_pm, met: 79.9023 deg (at least 55) at ss_hot_low; 3 values from 79.902 to 82.906

ss_hot_low / offset
-------------------

::

   offset ss_hot_low vout=0.4: q=-2.263e-15..4.1286e-16, dum_avg=0.40015, out_avg=0.4, dum_minus_out_mv=0.1458, spo_ps=6.4913, lag_at_zero_ps=6.4913
   offset ss_hot_low vout=0.55: q=-2.0684e-15..6.5874e-16, dum_avg=0.55021, out_avg=0.55, dum_minus_out_mv=0.2097, spo_ps=4.7898, lag_at_zero_ps=4.7898
   offset ss_hot_low vout=0.7: q=-1.9715e-15..7.8315e-16, dum_avg=0.70041, out_avg=0.7, dum_minus_out_mv=0.4127, spo_ps=4.4695, lag_at_zero_ps=4.4695
   row offset, missed on the schematic: 6.49127 ps (at most 6) at ss_hot_low vout=0.4; 3 values from 4.4695 to 6.4913, 1 outside
   row offset_stretch, missed on the schematic: 6.49127 ps (at most 3) at ss_hot_low vout=0.4; 3 values from 4.4695 to 6.4913, 3 outside
   run failed (exit 1): offset ss_hot_low vout=0.55: q=-2.0684e-15..6.5874e-16, dum_avg=0.55021, out_avg=0.55, dum_minus_out_mv=0.2097, spo_ps=4.7898, lag_at_zero_ps=4.7898 | offset ss_hot_low vout=0.7: q=-1.9715e-15..7.8315e-16, dum_avg=0.70041, out_avg=0.7, dum_minus_out_mv=0.4127, spo_ps=4.4695, lag_at_zero_ps=4.4695 | row offset, missed on the schematic: 6.49127 ps (at most 6) at ss_hot_low vout=0.4; 3 values from 4.4695 to 6.4913, 1 outside | row offset_stretch, missed on the schematic: 6.49127 ps (at most 3) at ss_hot_low vout=0.4; 3 values from 4.4695 to 6.4913, 3 outside | Not a sign-off. Schematic of chasp_pfd, chasp_drv; runs in build/crossings/ss_hot_low/offset/spec

ff_cold_high / reset
--------------------

::

   reset ff_cold_high temp=-40: up_fall=3.0844e-09, dn_fall=3.0845e-09, up_rise=3.1503e-09, dn_rise=3.1501e-09, width_ps=65.59
   reset ff_cold_high temp=105: up_fall=3.09e-09, dn_fall=3.09e-09, up_rise=3.1613e-09, dn_rise=3.1611e-09, width_ps=71.1
   row reset_width, met on the schematic: 71.1 ps (at most 150) at ff_cold_high temp=105; 2 values from 65.59 to 71.1

ff_cold_high / currents
-----------------------

::

   currents ff_cold_high: iout=-0.00010154..0.00010116, src_p_ff=93.962, src_n_ff=140.79, src_nodes_ff=234.76, mismatch_high_pct=0.50055, range_high_error_pct=1.371, mismatch_low_pct=0.36706, range_low_error_pct=1.3448
   row mismatch_high, met on the schematic: 0.50055 % (at most 4) at ff_cold_high
   row mismatch_low, met on the schematic: 0.367062 % (at most 4) at ff_cold_high
   row mismatch_high_stretch, met on the schematic: 0.50055 % (at most 2) at ff_cold_high
   row mismatch_low_stretch, met on the schematic: 0.367062 % (at most 2) at ff_cold_high
   row range_high, met on the schematic: 1.371 % (at most 10) at ff_cold_high
   row range_low, met on the schematic: 1.3448 % (at most 10) at ff_cold_high

ff_cold_high / buffer
---------------------

::

   buffer ff_cold_high: unity_hz=3.3176e+07..3.6178e+07, phase_cross=-103.74..-103.27, coupling_f=6.7348e-13..6.9565e-13, phase_margin_deg=76.26..76.73, unity_gain_mhz=33.176..36.178, dc_gain_db=85.692..86.366, coupling_ff=673.48..695.65, gm_ms=1220.3..1259.2, dum_minus_out_mv=0.026721..0.23892
   row buffer_pm, met: 76.2604 deg (at least 55) at ff_cold_high; 3 values from 76.26 to 76.73

ff_cold_high / offset
---------------------

::

   offset ff_cold_high vout=0.4: q=-8.0677e-16..1.7358e-15, dum_avg=0.40008, out_avg=0.4, dum_minus_out_mv=0.0826, spo_ps=3.2097, lag_at_zero_ps=-3.2097
   offset ff_cold_high vout=0.55: q=-1.1824e-15..1.4443e-15, dum_avg=0.55008, out_avg=0.55, dum_minus_out_mv=0.0817, spo_ps=0.72216, lag_at_zero_ps=-0.72216
   offset ff_cold_high vout=0.7: q=-2.2126e-15..4.9988e-16, dum_avg=0.7001, out_avg=0.7, dum_minus_out_mv=0.1044, spo_ps=5.9063, lag_at_zero_ps=5.9063
   row offset, met on the schematic: 5.90634 ps (at most 6) at ff_cold_high vout=0.7; 3 values from 0.72216 to 5.9063
   row offset_stretch, missed on the schematic: 5.90634 ps (at most 3) at ff_cold_high vout=0.7; 3 values from 0.72216 to 5.9063, 2 outside

ff_hot_low / reset
------------------

::

   reset ff_hot_low temp=-40: up_fall=3.1136e-09, dn_fall=3.1137e-09, up_rise=3.2124e-09, dn_rise=3.2121e-09, width_ps=98.45
   reset ff_hot_low temp=105: up_fall=3.1148e-09, dn_fall=3.1148e-09, up_rise=3.2143e-09, dn_rise=3.214e-09, width_ps=99.23
   row reset_width, met on the schematic: 99.23 ps (at most 150) at ff_hot_low temp=105; 2 values from 98.45 to 99.23

ff_hot_low / currents
---------------------

::

   currents ff_hot_low: iout=-0.00010593..0.00010505, src_p_ff=115.98, src_n_ff=146, src_nodes_ff=261.98, mismatch_high_pct=1.2964, range_high_error_pct=5.565, mismatch_low_pct=1.6196, range_low_error_pct=5.658
   row mismatch_high, met on the schematic: 1.29644 % (at most 4) at ff_hot_low
   row mismatch_low, met on the schematic: 1.6196 % (at most 4) at ff_hot_low
   row mismatch_high_stretch, met on the schematic: 1.29644 % (at most 2) at ff_hot_low
   row mismatch_low_stretch, met on the schematic: 1.6196 % (at most 2) at ff_hot_low
   row range_high, met on the schematic: 5.565 % (at most 10) at ff_hot_low
   row range_low, met on the schematic: 5.658 % (at most 10) at ff_hot_low

ff_hot_low / buffer
-------------------

::

   buffer ff_hot_low: unity_hz=1.3331e+07..1.6209e+07, phase_cross=-107.51..-104.71, coupling_f=5.2546e-13..6.4247e-13, phase_margin_deg=72.491..75.288, unity_gain_mhz=13.331..16.209, dc_gain_db=72.901..77.712, coupling_ff=525.46..642.47, gm_ms=210.16..369.35, dum_minus_out_mv=0.03949..4.2694
   row buffer_pm, met: 72.4911 deg (at least 55) at ff_hot_low; 3 values from 72.491 to 75.288

ff_hot_low / offset
-------------------

::

   offset ff_hot_low vout=0.4: q=-2.1388e-15..5.1585e-16, dum_avg=0.40017, out_avg=0.4, dum_minus_out_mv=0.1732, spo_ps=6.4702, lag_at_zero_ps=6.4702
   offset ff_hot_low vout=0.55: q=-2.3933e-15..3.7932e-16, dum_avg=0.5502, out_avg=0.55, dum_minus_out_mv=0.1986, spo_ps=7.5719, lag_at_zero_ps=7.5719
   offset ff_hot_low vout=0.7: q=-2.265e-15..5.8999e-16, dum_avg=0.70037, out_avg=0.7, dum_minus_out_mv=0.3703, spo_ps=6.2122, lag_at_zero_ps=6.2122
   row offset, missed on the schematic: 7.57188 ps (at most 6) at ff_hot_low vout=0.55; 3 values from 6.2122 to 7.5719, 3 outside
   row offset_stretch, missed on the schematic: 7.57188 ps (at most 3) at ff_hot_low vout=0.55; 3 values from 6.2122 to 7.5719, 3 outside
   run failed (exit 1): offset ff_hot_low vout=0.55: q=-2.3933e-15..3.7932e-16, dum_avg=0.5502, out_avg=0.55, dum_minus_out_mv=0.1986, spo_ps=7.5719, lag_at_zero_ps=7.5719 | offset ff_hot_low vout=0.7: q=-2.265e-15..5.8999e-16, dum_avg=0.70037, out_avg=0.7, dum_minus_out_mv=0.3703, spo_ps=6.2122, lag_at_zero_ps=6.2122 | row offset, missed on the schematic: 7.57188 ps (at most 6) at ff_hot_low vout=0.55; 3 values from 6.2122 to 7.5719, 3 outside | row offset_stretch, missed on the schematic: 7.57188 ps (at most 3) at ff_hot_low vout=0.55; 3 values from 6.2122 to 7.5719, 3 outside | Not a sign-off. Schematic of chasp_pfd, chasp_drv; runs in build/crossings/ff_hot_low/offset/spec

sf_cold_low / reset
-------------------

::

   reset sf_cold_low temp=-40: up_fall=3.1357e-09, dn_fall=3.1358e-09, up_rise=3.2523e-09, dn_rise=3.2521e-09, width_ps=116.33
   reset sf_cold_low temp=105: up_fall=3.1362e-09, dn_fall=3.1363e-09, up_rise=3.253e-09, dn_rise=3.2527e-09, width_ps=116.45
   row reset_width, met on the schematic: 116.45 ps (at most 150) at sf_cold_low temp=105; 2 values from 116.33 to 116.45

sf_cold_low / currents
----------------------

::

   currents sf_cold_low: iout=-0.00010149..0.00010109, src_p_ff=111.93, src_n_ff=146.19, src_nodes_ff=258.12, mismatch_high_pct=0.52198, range_high_error_pct=1.487, mismatch_low_pct=0.503, range_low_error_pct=1.3728
   row mismatch_high, met on the schematic: 0.521976 % (at most 4) at sf_cold_low
   row mismatch_low, met on the schematic: 0.503003 % (at most 4) at sf_cold_low
   row mismatch_high_stretch, met on the schematic: 0.521976 % (at most 2) at sf_cold_low
   row mismatch_low_stretch, met on the schematic: 0.503003 % (at most 2) at sf_cold_low
   row range_high, met on the schematic: 1.487 % (at most 10) at sf_cold_low
   row range_low, met on the schematic: 1.3728 % (at most 10) at sf_cold_low

sf_cold_low / buffer
--------------------

::

   buffer sf_cold_low: unity_hz=1.5929e+07..2.8788e+07, phase_cross=-101.33..-92.826, coupling_f=3.6823e-13..6.5962e-13, phase_margin_deg=78.667..87.174, unity_gain_mhz=15.929..28.788, dc_gain_db=74.69..83.628, coupling_ff=368.23..659.62, gm_ms=290.47..901.51, dum_minus_out_mv=0.042763..1.2597
   row buffer_pm, met: 78.6672 deg (at least 55) at sf_cold_low; 3 values from 78.667 to 87.174

sf_cold_low / offset
--------------------

::

   offset sf_cold_low vout=0.4: q=-1.9316e-15..6.9654e-16, dum_avg=0.40014, out_avg=0.4, dum_minus_out_mv=0.1396, spo_ps=4.2776, lag_at_zero_ps=4.2776
   offset sf_cold_low vout=0.55: q=-2.1824e-15..5.2321e-16, dum_avg=0.55019, out_avg=0.55, dum_minus_out_mv=0.1943, spo_ps=5.7291, lag_at_zero_ps=5.7291
   offset sf_cold_low vout=0.7: q=-2.2176e-15..6.1718e-16, dum_avg=0.70048, out_avg=0.7, dum_minus_out_mv=0.4774, spo_ps=5.2546, lag_at_zero_ps=5.2546
   row offset, met on the schematic: 5.72915 ps (at most 6) at sf_cold_low vout=0.55; 3 values from 4.2776 to 5.7291
   row offset_stretch, missed on the schematic: 5.72915 ps (at most 3) at sf_cold_low vout=0.55; 3 values from 4.2776 to 5.7291, 3 outside

fs_cold_low / reset
-------------------

::

   reset fs_cold_low temp=-40: up_fall=3.1324e-09, dn_fall=3.1325e-09, up_rise=3.2601e-09, dn_rise=3.2597e-09, width_ps=127.28
   reset fs_cold_low temp=105: up_fall=3.1336e-09, dn_fall=3.1337e-09, up_rise=3.2637e-09, dn_rise=3.2632e-09, width_ps=129.52
   row reset_width, met on the schematic: 129.52 ps (at most 150) at fs_cold_low temp=105; 2 values from 127.28 to 129.52

fs_cold_low / currents
----------------------

::

   currents fs_cold_low: iout=-0.00010158..0.00010098, src_p_ff=120.62, src_n_ff=143.67, src_nodes_ff=264.29, mismatch_high_pct=0.69707, range_high_error_pct=1.579, mismatch_low_pct=0.65854, range_low_error_pct=1.434
   row mismatch_high, met on the schematic: 0.697071 % (at most 4) at fs_cold_low
   row mismatch_low, met on the schematic: 0.658536 % (at most 4) at fs_cold_low
   row mismatch_high_stretch, met on the schematic: 0.697071 % (at most 2) at fs_cold_low
   row mismatch_low_stretch, met on the schematic: 0.658536 % (at most 2) at fs_cold_low
   row range_high, met on the schematic: 1.579 % (at most 10) at fs_cold_low
   row range_low, met on the schematic: 1.434 % (at most 10) at fs_cold_low

fs_cold_low / buffer
--------------------

::

   buffer fs_cold_low: unity_hz=1.524e+07..2.8066e+07, phase_cross=-101.22..-92.989, coupling_f=3.4868e-13..6.4712e-13, phase_margin_deg=78.776..87.011, unity_gain_mhz=15.24..28.066, dc_gain_db=75.44..84.575, coupling_ff=348.68..647.12, gm_ms=308.72..985.84, dum_minus_out_mv=0.041173..1.1769
   row buffer_pm, met: 78.7759 deg (at least 55) at fs_cold_low; 3 values from 78.776 to 87.011

fs_cold_low / offset
--------------------

::

   offset fs_cold_low vout=0.4: q=-1.1932e-15..1.2838e-15, dum_avg=0.40014, out_avg=0.4, dum_minus_out_mv=0.1388, spo_ps=0.60686, lag_at_zero_ps=-0.60686
   offset fs_cold_low vout=0.55: q=-1.3412e-15..1.1797e-15, dum_avg=0.55025, out_avg=0.55, dum_minus_out_mv=0.2531, spo_ps=0.37465, lag_at_zero_ps=0.37465
   offset fs_cold_low vout=0.7: q=-1.2734e-15..1.3314e-15, dum_avg=0.70045, out_avg=0.7, dum_minus_out_mv=0.4518, spo_ps=0.46721, lag_at_zero_ps=-0.46721
   row offset, met on the schematic: 0.606857 ps (at most 6) at fs_cold_low vout=0.4; 3 values from 0.37465 to 0.60686
   row offset_stretch, met on the schematic: 0.606857 ps (at most 3) at fs_cold_low vout=0.4; 3 values from 0.37465 to 0.60686

tt_res_high_cap_low / reset
---------------------------

::

   reset tt_res_high_cap_low temp=-40: up_fall=3.11e-09, dn_fall=3.11e-09, up_rise=3.2054e-09, dn_rise=3.2052e-09, width_ps=95.14
   reset tt_res_high_cap_low temp=105: up_fall=3.1146e-09, dn_fall=3.1146e-09, up_rise=3.2155e-09, dn_rise=3.2152e-09, width_ps=100.56
   row reset_width, met on the schematic: 100.56 ps (at most 150) at tt_res_high_cap_low temp=105; 2 values from 95.14 to 100.56

tt_res_high_cap_low / currents
------------------------------

::

   currents tt_res_high_cap_low: iout=-0.00010163..0.00010073, src_p_ff=101.49, src_n_ff=138.76, src_nodes_ff=240.26, mismatch_high_pct=1.1122, range_high_error_pct=1.51, mismatch_low_pct=0.94413, range_low_error_pct=1.4468
   row mismatch_high, met on the schematic: 1.11217 % (at most 4) at tt_res_high_cap_low
   row mismatch_low, met on the schematic: 0.944128 % (at most 4) at tt_res_high_cap_low
   row mismatch_high_stretch, met on the schematic: 1.11217 % (at most 2) at tt_res_high_cap_low
   row mismatch_low_stretch, met on the schematic: 0.944128 % (at most 2) at tt_res_high_cap_low
   row range_high, met on the schematic: 1.51 % (at most 10) at tt_res_high_cap_low
   row range_low, met on the schematic: 1.4468 % (at most 10) at tt_res_high_cap_low

tt_res_high_cap_low / buffer
----------------------------

::

   buffer tt_res_high_cap_low: unity_hz=2.0786e+07..2.5749e+07, phase_cross=-100.17..-96.746, coupling_f=5.2393e-13..6.2564e-13, phase_margin_deg=79.827..83.254, unity_gain_mhz=20.786..25.749, dc_gain_db=82.444..86.26, coupling_ff=523.93..625.64, gm_ms=632.86..1093.1, dum_minus_out_mv=0.023593..0.51773
   row buffer_pm, met: 79.8268 deg (at least 55) at tt_res_high_cap_low; 3 values from 79.827 to 83.254

tt_res_high_cap_low / offset
----------------------------

::

   offset tt_res_high_cap_low vout=0.4: q=-1.2881e-15..1.1748e-15, dum_avg=0.40011, out_avg=0.4, dum_minus_out_mv=0.1136, spo_ps=0.16707, lag_at_zero_ps=0.16707
   offset tt_res_high_cap_low vout=0.55: q=-1.5972e-15..9.1689e-16, dum_avg=0.55011, out_avg=0.55, dum_minus_out_mv=0.1143, spo_ps=2.3884, lag_at_zero_ps=2.3884
   offset tt_res_high_cap_low vout=0.7: q=-1.9001e-15..7.2346e-16, dum_avg=0.70017, out_avg=0.7, dum_minus_out_mv=0.1733, spo_ps=4.7166, lag_at_zero_ps=4.7166
   row offset, met on the schematic: 4.7166 ps (at most 6) at tt_res_high_cap_low vout=0.7; 3 values from 0.16707 to 4.7166
   row offset_stretch, missed on the schematic: 4.7166 ps (at most 3) at tt_res_high_cap_low vout=0.7; 3 values from 0.16707 to 4.7166, 1 outside

tt_res_low_cap_high / reset
---------------------------

::

   reset tt_res_low_cap_high temp=-40: up_fall=3.11e-09, dn_fall=3.11e-09, up_rise=3.2054e-09, dn_rise=3.2052e-09, width_ps=95.14
   reset tt_res_low_cap_high temp=105: up_fall=3.1146e-09, dn_fall=3.1146e-09, up_rise=3.2155e-09, dn_rise=3.2152e-09, width_ps=100.56
   row reset_width, met on the schematic: 100.56 ps (at most 150) at tt_res_low_cap_high temp=105; 2 values from 95.14 to 100.56

tt_res_low_cap_high / currents
------------------------------

::

   currents tt_res_low_cap_high: iout=-0.00010155..0.00010072, src_p_ff=99.67, src_n_ff=134.57, src_nodes_ff=234.24, mismatch_high_pct=1.0156, range_high_error_pct=1.495, mismatch_low_pct=0.82373, range_low_error_pct=1.432
   row mismatch_high, met on the schematic: 1.01557 % (at most 4) at tt_res_low_cap_high
   row mismatch_low, met on the schematic: 0.823726 % (at most 4) at tt_res_low_cap_high
   row mismatch_high_stretch, met on the schematic: 1.01557 % (at most 2) at tt_res_low_cap_high
   row mismatch_low_stretch, met on the schematic: 0.823726 % (at most 2) at tt_res_low_cap_high
   row range_high, met on the schematic: 1.495 % (at most 10) at tt_res_low_cap_high
   row range_low, met on the schematic: 1.432 % (at most 10) at tt_res_low_cap_high

tt_res_low_cap_high / buffer
----------------------------

::

   buffer tt_res_low_cap_high: unity_hz=1.5103e+07..1.7989e+07, phase_cross=-99.205..-97.376, coupling_f=5.2171e-13..6.2353e-13, phase_margin_deg=80.795..82.624, unity_gain_mhz=15.103..17.989, dc_gain_db=82.444..86.26, coupling_ff=521.71..623.53, gm_ms=632.86..1093.1, dum_minus_out_mv=0.023593..0.51773
   row buffer_pm, met: 80.7947 deg (at least 55) at tt_res_low_cap_high; 3 values from 80.795 to 82.624

tt_res_low_cap_high / offset
----------------------------

::

   offset tt_res_low_cap_high vout=0.4: q=-1.3006e-15..1.1741e-15, dum_avg=0.40011, out_avg=0.4, dum_minus_out_mv=0.1117, spo_ps=0.213, lag_at_zero_ps=0.213
   offset tt_res_low_cap_high vout=0.55: q=-1.6084e-15..9.1728e-16, dum_avg=0.55011, out_avg=0.55, dum_minus_out_mv=0.1126, spo_ps=2.4181, lag_at_zero_ps=2.4181
   offset tt_res_low_cap_high vout=0.7: q=-1.9091e-15..7.2561e-16, dum_avg=0.70017, out_avg=0.7, dum_minus_out_mv=0.1736, spo_ps=4.7249, lag_at_zero_ps=4.7249
   row offset, met on the schematic: 4.72489 ps (at most 6) at tt_res_low_cap_high vout=0.7; 3 values from 0.213 to 4.7249
   row offset_stretch, missed on the schematic: 4.72489 ps (at most 3) at tt_res_low_cap_high vout=0.7; 3 values from 0.213 to 4.7249, 1 outside

Rows missed or runs failed: 10.
