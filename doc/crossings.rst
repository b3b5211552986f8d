Crossings
=========

These are the figures of ``make crossings``, which runs the benches of
``signoff/vco_crossings.toml`` on the extracted core at the crossings that the
specification's ranges allow, outside CI. The file is written by
``benches/crossings.py`` from that run on the sources of the commit that last
changed it. A bench that stopped is listed with its message.

Rows
----

Each row of the specification and of the project that a crossing bench prints,
held to its limit at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value at each crossing
   * - oscillates_typical
     - at least 0 MHz
     - fast_cold: 210.5301 (met); fast_hot_low: 186.9548 (met); slow_bcs: 67.9747 (met); fast_wcs: 87.5764 (met); fast_hot_logic_low: 186.2459 (met)
   * - oscillates
     - at least 0 MHz
     - fast_cold: 210.5301 (met); fast_hot_low: 186.9548 (met); slow_bcs: 67.9747 (met); fast_wcs: 87.5764 (met); fast_hot_logic_low: 186.2459 (met)
   * - band_coverage
     - at least 0 MHz
     - fast_cold: 94.4693 (met); fast_hot_low: 67.9879 (met); slow_bcs: 67.9747 (met); fast_wcs: 87.5764 (met); fast_hot_logic_low: 63.8819 (met)
   * - band_coverage_mismatch
     - at least 0 MHz
     - fast_cold: 94.4693 (met); fast_hot_low: 67.9879 (met); slow_bcs: 67.9747 (met); fast_wcs: 87.5764 (met); fast_hot_logic_low: 63.8819 (met)
   * - code_overlap
     - at least 0 MHz
     - fast_cold: 298.8615 (met); fast_hot_low: 269.3770 (met); slow_bcs: 306.3495 (met); fast_wcs: 305.5777 (met); fast_hot_logic_low: 266.0299 (met)
   * - output_swing
     - at least 400 mV
     - fast_cold: 1605.24 (met); fast_hot_low: 1301.19 (met); slow_bcs: 1224.85 (met); fast_wcs: 1363.85 (met); fast_hot_logic_low: 1412.39 (met)
   * - output_swing_target
     - at least 500 mV
     - fast_cold: 1605.24 (met); fast_hot_low: 1301.19 (met); slow_bcs: 1224.85 (met); fast_wcs: 1363.85 (met); fast_hot_logic_low: 1412.39 (met)
   * - startup_margin
     - at least 2
     - fast_cold: 5.4735 (met); fast_hot_low: 3.6944 (met); slow_bcs: 3.6885 (met); fast_wcs: 4.4095 (met); fast_hot_logic_low: 3.7012 (met)
   * - startup_margin_mismatch
     - at least 2
     - fast_cold: 5.4735 (met); fast_hot_low: 3.6944 (met); slow_bcs: 3.6885 (met); fast_wcs: 4.4095 (met); fast_hot_logic_low: 3.7012 (met)
   * - startup_target
     - at least 2.5
     - fast_cold: 5.4735 (met); fast_hot_low: 3.6944 (met); slow_bcs: 3.6885 (met); fast_wcs: 4.4095 (met); fast_hot_logic_low: 3.7012 (met)
   * - wakeup_time
     - at most 200 ns
     - logic_low: 92.216 (met); logic_high: 100.551 (met)
   * - wakeup_time_bottom
     - at most 200 ns
     - logic_low: 92.216 (met); logic_high: 100.551 (met)
   * - powerdown_current
     - at most 1 uA
     - fast_cold: 0.0521 (met); fast_hot_low: 0.3816 (met); slow_bcs: 0.0199 (met); fast_wcs: 0.0520 (met); fast_hot_logic_low: 0.4843 (met)
   * - crossing_powerdown_current
     - at most 1 uA
     - fast_cold: 0.0521 (met); fast_hot_low: 0.3816 (met); slow_bcs: 0.0199 (met); fast_wcs: 0.0520 (met); fast_hot_logic_low: 0.4843 (met)
   * - supply_power
     - at most 12 mW
     - fast_cold: 10.2607 (met); fast_hot_low: 9.5956 (met); slow_bcs: 8.5169 (met); fast_wcs: 9.3117 (met); fast_hot_logic_low: 12.4574 (missed)
   * - ready_after_settle
     - at least 0 ns
     - logic_low: 156.962 (met); logic_high: 149.131 (met)
   * - ready_after_settle_bottom
     - at least 0 ns
     - logic_low: 156.962 (met); logic_high: 149.131 (met)
   * - device_stress
     - at most 1.5 V
     - fast_cold: 1.3863 (met); fast_hot_low: 1.2998 (met); slow_bcs: 1.3118 (met); fast_wcs: 1.3153 (met); fast_hot_logic_low: 1.3152 (met)
   * - switch_node_floor
     - at least -0.2 V
     - fast_cold: -0.0202 (met); fast_hot_low: 0.0716 (met); slow_bcs: 0.0951 (met); fast_wcs: 0.0126 (met); fast_hot_logic_low: 0.0678 (met)
   * - feed_ripple
     - at most 20 mV
     - fast_cold: 5.154 (met); fast_hot_low: 4.405 (met); slow_bcs: 5.494 (met); fast_wcs: 5.220 (met); fast_hot_logic_low: 4.312 (met)
   * - crossing_stress
     - at most 1.5 V
     - fast_cold: 1.3863 (met); fast_hot_low: 1.2998 (met); slow_bcs: 1.3118 (met); fast_wcs: 1.3153 (met); fast_hot_logic_low: 1.3152 (met)
   * - crossing_stress_mismatch
     - at most 1.5 V
     - fast_cold: 1.3863 (met); fast_hot_low: 1.2998 (met); slow_bcs: 1.3118 (met); fast_wcs: 1.3153 (met); fast_hot_logic_low: 1.3152 (met)
   * - crossing_node_floor
     - at least -0.2 V
     - fast_cold: -0.0202 (met); fast_hot_low: 0.0716 (met); slow_bcs: 0.0951 (met); fast_wcs: 0.0126 (met); fast_hot_logic_low: 0.0678 (met)
   * - crossing_feed_ripple
     - at most 20 mV
     - fast_cold: 5.187 (met); fast_hot_low: 4.372 (met); slow_bcs: 5.582 (met); fast_wcs: 5.182 (met); fast_hot_logic_low: 4.325 (met)
   * - crossing_output_swing
     - at least 400 mV
     - fast_cold: 1605.24 (met); fast_hot_low: 1301.19 (met); slow_bcs: 1224.85 (met); fast_wcs: 1363.85 (met); fast_hot_logic_low: 1412.39 (met)
   * - crossing_top_code
     - at least 5875 MHz
     - fast_cold: 6095.1705 (met); fast_hot_low: 6087.0794 (met); slow_bcs: 6229.9109 (met); fast_wcs: 5969.8118 (met); fast_hot_logic_low: 6092.5087 (met)
   * - crossing_bottom_code
     - at most 5725 MHz
     - fast_cold: 5512.5337 (met); fast_hot_low: 5538.0452 (met); slow_bcs: 5657.0253 (met); fast_wcs: 5340.8885 (met); fast_hot_logic_low: 5538.7541 (met)

Bench stress
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_logic_low
   * - f_c0_v200_mhz
     - 6095.1705
     - 6087.0794
     - 6229.9109
     - 5969.8118
     - 6092.5087
   * - f_c0_v1000_mhz
     - 5727.9401
     - 5755.4284
     - 5862.2723
     - 5585.4214
     - 5761.9076
   * - f_c7_v200_mhz
     - 5849.9196
     - 5845.6330
     - 5993.5996
     - 5686.3496
     - 5844.0698
   * - f_c7_v1000_mhz
     - 5512.5337
     - 5538.0452
     - 5657.0253
     - 5340.8885
     - 5538.7541
   * - swing_c0_v200_mvpp
     - 1700.94
     - 1413.04
     - 1321.37
     - 1497.36
     - 1531.43
   * - swing_c0_v1000_mvpp
     - 1605.24
     - 1301.19
     - 1224.85
     - 1363.85
     - 1412.39
   * - swing_c7_v200_mvpp
     - 1821.14
     - 1514.15
     - 1377.11
     - 1624.90
     - 1668.13
   * - swing_c7_v1000_mvpp
     - 1776.87
     - 1426.74
     - 1281.08
     - 1501.45
     - 1583.59
   * - swing_mvpp
     - 1605.24
     - 1301.19
     - 1224.85
     - 1363.85
     - 1412.39
   * - power_mw
     - 10.2607
     - 9.5956
     - 8.5169
     - 9.3117
     - 12.4574
   * - feed_ripple_mv
     - 5.187
     - 4.372
     - 5.582
     - 5.182
     - 4.325
   * - stress_buf_ds_n_v
     - 1.0815
     - 0.9293
     - 0.9635
     - 1.0384
     - 1.0064
   * - stress_buf_ds_p_v
     - 1.0810
     - 0.9290
     - 0.9639
     - 1.0382
     - 1.0059
   * - stress_buf_gd_n_v
     - 0.8577
     - 0.6925
     - 0.6440
     - 0.6769
     - 0.7312
   * - stress_buf_gd_p_v
     - 0.8565
     - 0.6918
     - 0.6433
     - 0.6763
     - 0.7305
   * - stress_buf_gs_n_v
     - 0.9587
     - 0.8544
     - 0.9255
     - 0.8962
     - 0.8880
   * - stress_buf_gs_p_v
     - 0.9581
     - 0.8543
     - 0.9255
     - 0.8961
     - 0.8878
   * - stress_pair_a_v
     - 1.3855
     - 1.1781
     - 1.1552
     - 1.1307
     - 1.2354
   * - stress_pair_b_v
     - 1.3863
     - 1.1788
     - 1.1558
     - 1.1314
     - 1.2361
   * - stress_pair_gd_v
     - 1.3766
     - 1.1580
     - 1.1361
     - 1.1210
     - 1.2150
   * - stress_sink_n_v
     - 1.2177
     - 0.9320
     - 0.8418
     - 1.1345
     - 1.1745
   * - stress_sink_p_v
     - 1.2175
     - 0.9318
     - 0.8415
     - 1.1342
     - 1.1743
   * - stress_sw0_ds_v
     - 0.5495
     - 0.4736
     - 0.4864
     - 0.5079
     - 0.4886
   * - stress_sw0_ga_v
     - 1.2368
     - 0.9334
     - 0.9314
     - 1.2311
     - 1.1740
   * - stress_sw0_gb_v
     - 1.2374
     - 0.9340
     - 0.9319
     - 1.2316
     - 1.1745
   * - stress_sw1_ds_v
     - 0.5488
     - 0.4730
     - 0.4858
     - 0.5073
     - 0.4880
   * - stress_sw1_ga_v
     - 1.2238
     - 0.9264
     - 0.9277
     - 1.2212
     - 1.1654
   * - stress_sw1_gb_v
     - 1.2244
     - 0.9270
     - 0.9281
     - 1.2217
     - 1.1660
   * - stress_sw2_ds_v
     - 0.5461
     - 0.4707
     - 0.4834
     - 0.5051
     - 0.4856
   * - stress_sw2_ga_v
     - 1.2157
     - 0.9221
     - 0.9256
     - 1.2154
     - 1.1600
   * - stress_sw2_gb_v
     - 1.2164
     - 0.9234
     - 0.9262
     - 1.2159
     - 1.1607
   * - stress_tail_ds_v
     - 0.8644
     - 0.6341
     - 0.5884
     - 0.9048
     - 0.8599
   * - stress_tail_gd_v
     - 0.2734
     - 0.3018
     - 0.3990
     - 0.3449
     - 0.1252
   * - stress_var_a_v
     - 1.3479
     - 1.2998
     - 1.3118
     - 1.3153
     - 1.3152
   * - stress_var_b_v
     - 1.3478
     - 1.2997
     - 1.3116
     - 1.3152
     - 1.3151
   * - floor_sw0_a_v
     - -0.0109
     - 0.0761
     - 0.0978
     - 0.0187
     - 0.0735
   * - floor_sw0_b_v
     - -0.0110
     - 0.0760
     - 0.0976
     - 0.0187
     - 0.0734
   * - floor_sw1_a_v
     - -0.0176
     - 0.0728
     - 0.0960
     - 0.0142
     - 0.0693
   * - floor_sw1_b_v
     - -0.0177
     - 0.0726
     - 0.0957
     - 0.0142
     - 0.0692
   * - floor_sw2_a_v
     - -0.0200
     - 0.0717
     - 0.0954
     - 0.0126
     - 0.0680
   * - floor_sw2_b_v
     - -0.0202
     - 0.0716
     - 0.0951
     - 0.0126
     - 0.0678
   * - stress_peak_v
     - 1.3863
     - 1.2998
     - 1.3118
     - 1.3153
     - 1.3152
   * - node_floor_v
     - -0.0202
     - 0.0716
     - 0.0951
     - 0.0126
     - 0.0678
   * - dead_points
     - 0
     - 0
     - 0
     - 0
     - 0

Bench tuning
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_logic_low
   * - f_c0_v200_mhz
     - 6085.5301
     - 6077.9733
     - 6226.3070
     - 5962.5764
     - 6083.1973
   * - f_c0_v1000_mhz
     - 5727.9401
     - 5755.4284
     - 5862.2723
     - 5585.4214
     - 5761.9076
   * - f_c1_v200_mhz
     - 6047.0392
     - 6040.0118
     - 6188.1732
     - 5918.5463
     - 6044.3382
   * - f_c1_v1000_mhz
     - 5694.3949
     - 5721.5807
     - 5829.5786
     - 5547.6492
     - 5727.3014
   * - f_c2_v200_mhz
     - 6010.0578
     - 6003.9099
     - 6152.3608
     - 5875.6984
     - 6007.1615
   * - f_c2_v1000_mhz
     - 5662.1496
     - 5689.2777
     - 5798.6246
     - 5511.1083
     - 5694.1300
   * - f_c3_v200_mhz
     - 5973.6602
     - 5968.0679
     - 6116.7545
     - 5833.7498
     - 5970.4472
   * - f_c3_v1000_mhz
     - 5630.5307
     - 5657.0121
     - 5767.8186
     - 5475.0580
     - 5661.1181
   * - f_c4_v200_mhz
     - 5939.1555
     - 5934.3468
     - 6083.8892
     - 5793.6206
     - 5935.6270
   * - f_c4_v1000_mhz
     - 5600.6774
     - 5626.6459
     - 5739.1193
     - 5440.5834
     - 5629.8904
   * - f_c5_v200_mhz
     - 5905.4556
     - 5900.6484
     - 6051.2445
     - 5754.3604
     - 5901.0069
   * - f_c5_v1000_mhz
     - 5570.5813
     - 5596.2926
     - 5710.6571
     - 5406.5107
     - 5598.7613
   * - f_c6_v200_mhz
     - 5872.5449
     - 5868.4788
     - 6020.4034
     - 5716.4028
     - 5867.7457
   * - f_c6_v1000_mhz
     - 5541.4176
     - 5567.1499
     - 5683.6462
     - 5373.5364
     - 5568.7284
   * - f_c7_v200_mhz
     - 5840.2791
     - 5836.5269
     - 5989.9957
     - 5679.1142
     - 5834.7583
   * - f_c7_v1000_mhz
     - 5512.5337
     - 5538.0452
     - 5657.0253
     - 5340.8885
     - 5538.7541
   * - swing_c0_v200_mvpp
     - 1691.75
     - 1409.87
     - 1311.12
     - 1493.72
     - 1526.38
   * - swing_c0_v1000_mvpp
     - 1605.24
     - 1301.19
     - 1224.85
     - 1363.85
     - 1412.39
   * - swing_c1_v200_mvpp
     - 1722.02
     - 1431.47
     - 1334.05
     - 1518.05
     - 1555.14
   * - swing_c1_v1000_mvpp
     - 1633.59
     - 1322.46
     - 1237.63
     - 1385.32
     - 1440.03
   * - swing_c2_v200_mvpp
     - 1740.50
     - 1446.40
     - 1343.23
     - 1536.21
     - 1575.55
   * - swing_c2_v1000_mvpp
     - 1659.24
     - 1340.41
     - 1247.49
     - 1404.61
     - 1464.08
   * - swing_c3_v200_mvpp
     - 1759.29
     - 1462.63
     - 1353.71
     - 1555.60
     - 1596.75
   * - swing_c3_v1000_mvpp
     - 1686.39
     - 1360.21
     - 1257.69
     - 1425.41
     - 1490.46
   * - swing_c4_v200_mvpp
     - 1775.65
     - 1476.13
     - 1360.48
     - 1573.37
     - 1615.03
   * - swing_c4_v1000_mvpp
     - 1708.62
     - 1376.89
     - 1264.73
     - 1443.91
     - 1513.40
   * - swing_c5_v200_mvpp
     - 1791.83
     - 1490.16
     - 1368.11
     - 1591.46
     - 1634.45
   * - swing_c5_v1000_mvpp
     - 1732.42
     - 1394.96
     - 1272.43
     - 1463.96
     - 1538.07
   * - swing_c6_v200_mvpp
     - 1806.39
     - 1501.86
     - 1372.22
     - 1607.94
     - 1651.02
   * - swing_c6_v1000_mvpp
     - 1754.14
     - 1410.22
     - 1276.87
     - 1481.99
     - 1559.96
   * - swing_c7_v200_mvpp
     - 1821.14
     - 1514.15
     - 1377.11
     - 1624.90
     - 1668.13
   * - swing_c7_v1000_mvpp
     - 1776.87
     - 1426.74
     - 1281.08
     - 1501.45
     - 1583.59
   * - settle_drift_mhz
     - 9.6405
     - 9.1061
     - 3.6040
     - 7.2354
     - 9.3115
   * - bracket_mhz
     - 210.5301
     - 186.9548
     - 67.9747
     - 87.5764
     - 186.2459
   * - band_margin_mhz
     - 94.4693
     - 67.9879
     - 67.9747
     - 87.5764
     - 63.8819
   * - overlap_mhz
     - 298.8615
     - 269.3770
     - 306.3495
     - 305.5777
     - 266.0299
   * - swing_mvpp
     - 1605.24
     - 1301.19
     - 1224.85
     - 1363.85
     - 1412.39
   * - power_mw
     - 10.2607
     - 9.5956
     - 8.5169
     - 9.3117
     - 12.4574
   * - feed_ripple_mv
     - 5.154
     - 4.405
     - 5.494
     - 5.220
     - 4.312
   * - stress_buf_ds_n_v
     - 1.0815
     - 0.9293
     - 0.9635
     - 1.0384
     - 1.0064
   * - stress_buf_ds_p_v
     - 1.0810
     - 0.9290
     - 0.9639
     - 1.0382
     - 1.0059
   * - stress_buf_gd_n_v
     - 0.8577
     - 0.6925
     - 0.6440
     - 0.6769
     - 0.7312
   * - stress_buf_gd_p_v
     - 0.8565
     - 0.6918
     - 0.6433
     - 0.6763
     - 0.7305
   * - stress_buf_gs_n_v
     - 0.9587
     - 0.8544
     - 0.9257
     - 0.8962
     - 0.8880
   * - stress_buf_gs_p_v
     - 0.9581
     - 0.8543
     - 0.9258
     - 0.8961
     - 0.8878
   * - stress_pair_a_v
     - 1.3855
     - 1.1781
     - 1.1552
     - 1.1307
     - 1.2354
   * - stress_pair_b_v
     - 1.3863
     - 1.1788
     - 1.1558
     - 1.1314
     - 1.2361
   * - stress_pair_gd_v
     - 1.3766
     - 1.1580
     - 1.1361
     - 1.1210
     - 1.2150
   * - stress_sink_n_v
     - 1.2177
     - 0.9320
     - 0.8418
     - 1.1345
     - 1.1745
   * - stress_sink_p_v
     - 1.2175
     - 0.9318
     - 0.8415
     - 1.1342
     - 1.1743
   * - stress_sw0_ds_v
     - 0.6008
     - 0.5101
     - 0.5000
     - 0.5436
     - 0.5340
   * - stress_sw0_ga_v
     - 1.2368
     - 0.9425
     - 0.9315
     - 1.2311
     - 1.1740
   * - stress_sw0_gb_v
     - 1.2374
     - 0.9549
     - 0.9323
     - 1.2316
     - 1.1745
   * - stress_sw1_ds_v
     - 0.5915
     - 0.5039
     - 0.4988
     - 0.5369
     - 0.5259
   * - stress_sw1_ga_v
     - 1.2238
     - 0.9299
     - 0.9278
     - 1.2212
     - 1.1654
   * - stress_sw1_gb_v
     - 1.2244
     - 0.9423
     - 0.9288
     - 1.2217
     - 1.1660
   * - stress_sw2_ds_v
     - 0.5730
     - 0.4907
     - 0.4942
     - 0.5239
     - 0.5096
   * - stress_sw2_ga_v
     - 1.2157
     - 0.9221
     - 0.9258
     - 1.2154
     - 1.1600
   * - stress_sw2_gb_v
     - 1.2167
     - 0.9329
     - 0.9267
     - 1.2161
     - 1.1609
   * - stress_tail_ds_v
     - 0.8644
     - 0.6341
     - 0.5892
     - 0.9015
     - 0.8599
   * - stress_tail_gd_v
     - 0.2734
     - 0.3018
     - 0.3990
     - 0.3413
     - 0.1252
   * - stress_var_a_v
     - 1.3479
     - 1.2998
     - 1.3118
     - 1.3153
     - 1.3152
   * - stress_var_b_v
     - 1.3478
     - 1.2997
     - 1.3116
     - 1.3152
     - 1.3151
   * - floor_sw0_a_v
     - -0.0109
     - 0.0761
     - 0.0978
     - 0.0187
     - 0.0735
   * - floor_sw0_b_v
     - -0.0110
     - 0.0760
     - 0.0976
     - 0.0187
     - 0.0734
   * - floor_sw1_a_v
     - -0.0176
     - 0.0728
     - 0.0960
     - 0.0142
     - 0.0693
   * - floor_sw1_b_v
     - -0.0177
     - 0.0726
     - 0.0957
     - 0.0142
     - 0.0692
   * - floor_sw2_a_v
     - -0.0200
     - 0.0717
     - 0.0954
     - 0.0126
     - 0.0680
   * - floor_sw2_b_v
     - -0.0202
     - 0.0716
     - 0.0951
     - 0.0126
     - 0.0678
   * - stress_peak_v
     - 1.3863
     - 1.2998
     - 1.3118
     - 1.3153
     - 1.3152
   * - node_floor_v
     - -0.0202
     - 0.0716
     - 0.0951
     - 0.0126
     - 0.0678
   * - dead_points
     - 0
     - 0
     - 0
     - 0
     - 0

Bench startup
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_logic_low
   * - f_res_c0_v200_mhz
     - 6279.7963
     - 6193.0863
     - 6316.8958
     - 6082.9033
     - 6196.9515
   * - margin_c0_v200
     - 6.5020
     - 4.2511
     - 4.3376
     - 5.2955
     - 4.2600
   * - f_res_c0_v400_mhz
     - 5898.6508
     - 5863.1442
     - 6018.0751
     - 5702.3780
     - 5866.4192
   * - margin_c0_v400
     - 5.7266
     - 3.8064
     - 3.9339
     - 4.6317
     - 3.8137
   * - f_res_c0_v600_mhz
     - 5787.4846
     - 5797.6922
     - 5867.0709
     - 5587.6534
     - 5800.8547
   * - margin_c0_v600
     - 5.5078
     - 3.7209
     - 3.7364
     - 4.4398
     - 3.7278
   * - f_res_c0_v1000_mhz
     - 5769.8656
     - 5777.3736
     - 5829.8854
     - 5569.3085
     - 5780.5071
   * - margin_c0_v1000
     - 5.4735
     - 3.6944
     - 3.6885
     - 4.4095
     - 3.7012
   * - f_res_c1_v200_mhz
     - 6242.6994
     - 6156.6685
     - 6279.1897
     - 6038.2274
     - 6160.3085
   * - margin_c1_v200
     - 6.5832
     - 4.2956
     - 4.3535
     - 5.3361
     - 4.3157
   * - f_res_c1_v400_mhz
     - 5867.7523
     - 5832.0630
     - 5985.3128
     - 5665.3726
     - 5835.1477
   * - margin_c1_v400
     - 5.8127
     - 3.8547
     - 3.9571
     - 4.6827
     - 3.8709
   * - f_res_c1_v600_mhz
     - 5758.2424
     - 5767.6289
     - 5836.6201
     - 5552.7745
     - 5770.6221
   * - margin_c1_v600
     - 5.5944
     - 3.7695
     - 3.7624
     - 4.4929
     - 3.7850
   * - f_res_c1_v1000_mhz
     - 5740.9150
     - 5747.5983
     - 5799.9845
     - 5534.7796
     - 5750.5501
   * - margin_c1_v1000
     - 5.5600
     - 3.7431
     - 3.7151
     - 4.4628
     - 3.7585
   * - f_res_c2_v200_mhz
     - 6206.3453
     - 6121.0130
     - 6242.3443
     - 5994.5698
     - 6124.4343
   * - margin_c2_v200
     - 6.6492
     - 4.3274
     - 4.3527
     - 5.3661
     - 4.3602
   * - f_res_c2_v400_mhz
     - 5837.4006
     - 5801.5801
     - 5953.2372
     - 5629.1121
     - 5804.4831
   * - margin_c2_v400
     - 5.8848
     - 3.8912
     - 3.9648
     - 4.7238
     - 3.9179
   * - f_res_c2_v600_mhz
     - 5729.5589
     - 5738.1406
     - 5806.8233
     - 5518.5697
     - 5740.9395
   * - margin_c2_v600
     - 5.6674
     - 3.8066
     - 3.7734
     - 4.5364
     - 3.8323
   * - f_res_c2_v1000_mhz
     - 5712.4531
     - 5718.3712
     - 5770.7452
     - 5500.9163
     - 5721.1389
   * - margin_c2_v1000
     - 5.6332
     - 3.7805
     - 3.7268
     - 4.5066
     - 3.8059
   * - f_res_c3_v200_mhz
     - 6170.6193
     - 6085.9515
     - 6206.1598
     - 5951.8681
     - 6089.1471
   * - margin_c3_v200
     - 6.7231
     - 4.3658
     - 4.3562
     - 5.4026
     - 4.4108
   * - f_res_c3_v400_mhz
     - 5807.5461
     - 5771.5739
     - 5921.6834
     - 5593.5578
     - 5774.2860
   * - margin_c3_v400
     - 5.9638
     - 3.9335
     - 3.9760
     - 4.7702
     - 3.9704
   * - f_res_c3_v600_mhz
     - 5701.2901
     - 5709.0490
     - 5777.4963
     - 5485.0365
     - 5711.6639
   * - margin_c3_v600
     - 5.7471
     - 3.8495
     - 3.7877
     - 4.5847
     - 3.8850
   * - f_res_c3_v1000_mhz
     - 5684.4143
     - 5689.5939
     - 5741.9379
     - 5467.6814
     - 5692.1896
   * - margin_c3_v1000
     - 5.7130
     - 3.8235
     - 3.7418
     - 4.5552
     - 3.8586
   * - f_res_c4_v200_mhz
     - 6136.1688
     - 6052.1639
     - 6171.3378
     - 5910.7293
     - 6055.1324
   * - margin_c4_v200
     - 6.7855
     - 4.3931
     - 4.3458
     - 5.4317
     - 4.4519
   * - f_res_c4_v400_mhz
     - 5778.7128
     - 5742.6035
     - 5891.3131
     - 5559.2256
     - 5745.1229
   * - margin_c4_v400
     - 6.0317
     - 3.9654
     - 3.9739
     - 4.8091
     - 4.0140
   * - f_res_c4_v600_mhz
     - 5673.9497
     - 5680.9521
     - 5749.2026
     - 5452.6477
     - 5683.3971
   * - margin_c4_v600
     - 5.8160
     - 3.8821
     - 3.7891
     - 4.6255
     - 3.9289
   * - f_res_c4_v1000_mhz
     - 5657.3466
     - 5661.8060
     - 5714.1380
     - 5435.5614
     - 5664.2172
   * - margin_c4_v1000
     - 5.7819
     - 3.8562
     - 3.7440
     - 4.5965
     - 3.9025
   * - f_res_c5_v200_mhz
     - 6102.3209
     - 6018.9512
     - 6137.1979
     - 5870.5065
     - 6021.6909
   * - margin_c5_v200
     - 6.8551
     - 4.4272
     - 4.3383
     - 5.4667
     - 4.4995
   * - f_res_c5_v400_mhz
     - 5750.3104
     - 5714.0615
     - 5861.4836
     - 5525.6094
     - 5716.3854
   * - margin_c5_v400
     - 6.1061
     - 4.0033
     - 3.9740
     - 4.8527
     - 4.0634
   * - f_res_c5_v600_mhz
     - 5647.0404
     - 5653.3309
     - 5721.3905
     - 5420.8747
     - 5655.5860
   * - margin_c5_v600
     - 5.8910
     - 3.9204
     - 3.7925
     - 4.6711
     - 3.9784
   * - f_res_c5_v1000_mhz
     - 5630.6569
     - 5634.4115
     - 5686.8396
     - 5404.0726
     - 5636.6351
   * - margin_c5_v1000
     - 5.8570
     - 3.8948
     - 3.7481
     - 4.6423
     - 3.9521
   * - f_res_c6_v200_mhz
     - 6069.0909
     - 5986.3740
     - 6103.7437
     - 5831.1173
     - 5988.8752
   * - margin_c6_v200
     - 6.9113
     - 4.4500
     - 4.3181
     - 5.4925
     - 4.5373
   * - f_res_c6_v400_mhz
     - 5722.3783
     - 5686.0502
     - 5832.2059
     - 5492.6222
     - 5688.1836
   * - margin_c6_v400
     - 6.1682
     - 4.0307
     - 3.9622
     - 4.8877
     - 4.1038
   * - f_res_c6_v600_mhz
     - 5620.5856
     - 5626.1764
     - 5694.1406
     - 5389.6646
     - 5628.2325
   * - margin_c6_v600
     - 5.9540
     - 3.9485
     - 3.7843
     - 4.7082
     - 4.0191
   * - f_res_c6_v1000_mhz
     - 5604.4011
     - 5607.5234
     - 5660.0557
     - 5373.1709
     - 5609.5641
   * - margin_c6_v1000
     - 5.9203
     - 3.9231
     - 3.7407
     - 4.6796
     - 3.9929
   * - f_res_c7_v200_mhz
     - 6036.3749
     - 5954.2852
     - 6070.8745
     - 5792.5180
     - 5956.5433
   * - margin_c7_v200
     - 6.9750
     - 4.4779
     - 4.2989
     - 5.5242
     - 4.5808
   * - f_res_c7_v400_mhz
     - 5694.8764
     - 5658.4397
     - 5803.4094
     - 5460.2189
     - 5660.3624
   * - margin_c7_v400
     - 6.2367
     - 4.0626
     - 3.9510
     - 4.9276
     - 4.1492
   * - f_res_c7_v600_mhz
     - 5594.4538
     - 5599.3578
     - 5667.2928
     - 5358.9787
     - 5601.2180
   * - margin_c7_v600
     - 6.0235
     - 3.9811
     - 3.7765
     - 4.7500
     - 4.0648
   * - f_res_c7_v1000_mhz
     - 5578.5276
     - 5581.0030
     - 5633.6594
     - 5342.7866
     - 5582.8411
   * - margin_c7_v1000
     - 5.9897
     - 3.9558
     - 3.7338
     - 4.7216
     - 4.0385
   * - margin
     - 5.4735
     - 3.6944
     - 3.6885
     - 4.4095
     - 3.7012

Bench powerdown
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast_hot_logic_low
   * - idd_c0_ua
     - 0.0125
     - 0.3655
     - 0.0187
     - 0.0125
     - 0.4027
   * - idd_c7_ua
     - 0.0521
     - 0.3816
     - 0.0199
     - 0.0520
     - 0.4843
   * - idd_ua
     - 0.0521
     - 0.3816
     - 0.0199
     - 0.0520
     - 0.4843

Bench wakeup
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - logic_low
     - logic_high
   * - t_core_ns
     - 170.853
     - 170.338
   * - t_ready_ns
     - 420.031
     - 420.020
   * - final_freq_mhz
     - 6031.8474
     - 6026.3456
   * - final_amp_mv
     - 752.75
     - 681.40
   * - settle_ns
     - 92.216
     - 100.551
   * - ready_margin_ns
     - 156.962
     - 149.131
   * - kick_mv
     - 0.0705
     - 0.4165
   * - tailbias_dip_mv
     - 144.696
     - 143.573
   * - tailbias_ripple_mvpp
     - 7.751
     - 7.369
   * - freq_error_200ns_mhz
     - 0.0456
     - 0.0626
