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
     - fast_cold: 214.8289 (met); fast_hot_low: 189.9644 (met); slow_bcs: 82.8395 (met); fast_wcs: 88.4655 (met)
   * - oscillates
     - at least 0 MHz
     - fast_cold: 214.8289 (met); fast_hot_low: 189.9644 (met); slow_bcs: 82.8395 (met); fast_wcs: 88.4655 (met)
   * - band_coverage
     - at least 0 MHz
     - fast_cold: 97.9745 (met); fast_hot_low: 70.6460 (met); slow_bcs: 82.8395 (met); fast_wcs: 88.4655 (met)
   * - band_coverage_mismatch
     - at least 0 MHz
     - fast_cold: 97.9745 (met); fast_hot_low: 70.6460 (met); slow_bcs: 82.8395 (met); fast_wcs: 88.4655 (met)
   * - code_overlap
     - at least 0 MHz
     - fast_cold: 308.6783 (met); fast_hot_low: 279.2019 (met); slow_bcs: 306.6291 (met); fast_wcs: 312.0262 (met)
   * - output_swing
     - at least 400 mV
     - fast_cold: 1622.85 (met); fast_hot_low: 1310.67 (met); slow_bcs: 1243.75 (met); fast_wcs: 1383.38 (met)
   * - output_swing_target
     - at least 500 mV
     - fast_cold: 1622.85 (met); fast_hot_low: 1310.67 (met); slow_bcs: 1243.75 (met); fast_wcs: 1383.38 (met)
   * - startup_margin
     - at least 2
     - fast_cold: 5.4665 (met); fast_hot_low: 3.6950 (met); slow_bcs: 3.7092 (met); fast_wcs: 4.4029 (met)
   * - startup_margin_mismatch
     - at least 2
     - fast_cold: 5.4665 (met); fast_hot_low: 3.6950 (met); slow_bcs: 3.7092 (met); fast_wcs: 4.4029 (met)
   * - startup_target
     - at least 2.5
     - fast_cold: 5.4665 (met); fast_hot_low: 3.6950 (met); slow_bcs: 3.7092 (met); fast_wcs: 4.4029 (met)
   * - wakeup_time
     - at most 200 ns
     - logic_low: 94.783 (met); logic_high: 91.659 (met)
   * - powerdown_current
     - at most 1 uA
     - fast_cold: 0.0106 (met); fast_hot_low: 0.3135 (met); slow_bcs: 0.0100 (met); fast_wcs: 0.0106 (met)
   * - supply_power
     - at most 12 mW
     - fast_cold: 9.7175 (met); fast_hot_low: 9.1478 (met); slow_bcs: 8.3762 (met); fast_wcs: 8.8188 (met)
   * - ready_after_settle
     - at least 0 ns
     - logic_low: 154.531 (met); logic_high: 158.102 (met)
   * - device_stress
     - at most 1.5 V
     - fast_cold: 1.3955 (met); fast_hot_low: 1.3026 (met); slow_bcs: 1.3222 (met); fast_wcs: 1.3189 (met)
   * - switch_node_floor
     - at least -0.2 V
     - fast_cold: -0.0230 (met); fast_hot_low: 0.0701 (met); slow_bcs: 0.0880 (met); fast_wcs: 0.0080 (met)
   * - feed_ripple
     - at most 20 mV
     - fast_cold: 7.248 (met); fast_hot_low: 5.720 (met); slow_bcs: 6.187 (met); fast_wcs: 6.738 (met)
   * - crossing_stress
     - at most 1.5 V
     - fast_cold: 1.3955 (met); fast_hot_low: 1.3026 (met); slow_bcs: 1.3222 (met); fast_wcs: 1.3189 (met)
   * - crossing_node_floor
     - at least -0.2 V
     - fast_cold: -0.0230 (met); fast_hot_low: 0.0701 (met); slow_bcs: 0.0880 (met); fast_wcs: 0.0080 (met)
   * - crossing_feed_ripple
     - at most 20 mV
     - fast_cold: 7.142 (met); fast_hot_low: 5.720 (met); slow_bcs: 6.187 (met); fast_wcs: 6.738 (met)
   * - crossing_output_swing
     - at least 400 mV
     - fast_cold: 1622.85 (met); fast_hot_low: 1310.67 (met); slow_bcs: 1243.75 (met); fast_wcs: 1383.38 (met)
   * - crossing_top_code
     - at least 5875 MHz
     - fast_cold: 6089.8289 (met); fast_hot_low: 6084.6710 (met); slow_bcs: 6221.1893 (met); fast_wcs: 5963.4655 (met)
   * - crossing_bottom_code
     - at most 5725 MHz
     - fast_cold: 5509.8024 (met); fast_hot_low: 5535.0356 (met); slow_bcs: 5642.1605 (met); fast_wcs: 5337.4558 (met)

Bench stress
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - f_c0_v200_mhz
     - 6089.8289
     - 6084.6710
     - 6221.1893
     - 5963.4655
   * - f_c0_v1000_mhz
     - 5723.7110
     - 5752.8749
     - 5855.1419
     - 5581.4666
   * - f_c7_v200_mhz
     - 5847.1428
     - 5843.4521
     - 5976.9711
     - 5682.0429
   * - f_c7_v1000_mhz
     - 5509.8024
     - 5535.0356
     - 5642.1605
     - 5337.4558
   * - swing_c0_v200_mvpp
     - 1714.93
     - 1420.22
     - 1338.53
     - 1518.15
   * - swing_c0_v1000_mvpp
     - 1622.85
     - 1310.67
     - 1243.75
     - 1383.38
   * - swing_c7_v200_mvpp
     - 1831.10
     - 1520.80
     - 1412.65
     - 1641.69
   * - swing_c7_v1000_mvpp
     - 1789.02
     - 1438.62
     - 1323.43
     - 1519.97
   * - swing_mvpp
     - 1622.85
     - 1310.67
     - 1243.75
     - 1383.38
   * - power_mw
     - 9.7175
     - 9.1478
     - 8.3762
     - 8.8188
   * - feed_ripple_mv
     - 7.142
     - 5.720
     - 6.187
     - 6.738
   * - stress_buf_ds_n_v
     - 1.0847
     - 0.9320
     - 0.9672
     - 1.0422
   * - stress_buf_ds_p_v
     - 1.0846
     - 0.9318
     - 0.9676
     - 1.0420
   * - stress_buf_gd_n_v
     - 0.8662
     - 0.6982
     - 0.6779
     - 0.6902
   * - stress_buf_gd_p_v
     - 0.8653
     - 0.6976
     - 0.6773
     - 0.6896
   * - stress_buf_gs_n_v
     - 0.9644
     - 0.8574
     - 0.9366
     - 0.9006
   * - stress_buf_gs_p_v
     - 0.9639
     - 0.8571
     - 0.9365
     - 0.9005
   * - stress_pair_a_v
     - 1.3946
     - 1.1865
     - 1.2037
     - 1.1467
   * - stress_pair_b_v
     - 1.3955
     - 1.1872
     - 1.2046
     - 1.1474
   * - stress_pair_gd_v
     - 1.3856
     - 1.1662
     - 1.1845
     - 1.1369
   * - stress_sink_n_v
     - 1.2196
     - 0.9344
     - 0.8634
     - 1.1422
   * - stress_sink_p_v
     - 1.2195
     - 0.9342
     - 0.8631
     - 1.1419
   * - stress_sw0_ds_v
     - 0.5562
     - 0.4768
     - 0.4960
     - 0.5169
   * - stress_sw0_ga_v
     - 1.2357
     - 0.9387
     - 0.9393
     - 1.2314
   * - stress_sw0_gb_v
     - 1.2363
     - 0.9392
     - 0.9399
     - 1.2318
   * - stress_sw1_ds_v
     - 0.5555
     - 0.4763
     - 0.4954
     - 0.5163
   * - stress_sw1_ga_v
     - 1.2256
     - 0.9320
     - 0.9343
     - 1.2235
   * - stress_sw1_gb_v
     - 1.2262
     - 0.9325
     - 0.9350
     - 1.2239
   * - stress_sw2_ds_v
     - 0.5527
     - 0.4739
     - 0.4929
     - 0.5140
   * - stress_sw2_ga_v
     - 1.2199
     - 0.9278
     - 0.9315
     - 1.2191
   * - stress_sw2_gb_v
     - 1.2204
     - 0.9286
     - 0.9322
     - 1.2195
   * - stress_tail_ds_v
     - 0.8627
     - 0.6342
     - 0.5838
     - 0.9035
   * - stress_tail_gd_v
     - 0.2685
     - 0.3068
     - 0.4301
     - 0.3404
   * - stress_var_a_v
     - 1.3504
     - 1.3025
     - 1.3222
     - 1.3189
   * - stress_var_b_v
     - 1.3503
     - 1.3026
     - 1.3220
     - 1.3188
   * - floor_sw0_a_v
     - -0.0163
     - 0.0744
     - 0.0911
     - 0.0127
   * - floor_sw0_b_v
     - -0.0164
     - 0.0743
     - 0.0910
     - 0.0128
   * - floor_sw1_a_v
     - -0.0213
     - 0.0712
     - 0.0888
     - 0.0091
   * - floor_sw1_b_v
     - -0.0214
     - 0.0710
     - 0.0886
     - 0.0091
   * - floor_sw2_a_v
     - -0.0230
     - 0.0703
     - 0.0881
     - 0.0080
   * - floor_sw2_b_v
     - -0.0230
     - 0.0701
     - 0.0880
     - 0.0080
   * - stress_peak_v
     - 1.3955
     - 1.3026
     - 1.3222
     - 1.3189
   * - node_floor_v
     - -0.0230
     - 0.0701
     - 0.0880
     - 0.0080
   * - dead_points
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
   * - f_c0_v200_mhz
     - 6089.8289
     - 6084.6710
     - 6221.1893
     - 5963.4655
   * - f_c0_v1000_mhz
     - 5723.7110
     - 5752.8749
     - 5855.1419
     - 5581.4666
   * - f_c1_v200_mhz
     - 6051.7688
     - 6046.8658
     - 6182.3584
     - 5919.8192
   * - f_c1_v1000_mhz
     - 5690.3898
     - 5719.0064
     - 5821.6748
     - 5543.7380
   * - f_c2_v200_mhz
     - 6015.2401
     - 6010.7955
     - 6145.7504
     - 5877.2883
   * - f_c2_v1000_mhz
     - 5658.3703
     - 5686.6672
     - 5789.9405
     - 5507.2563
   * - f_c3_v200_mhz
     - 5979.2299
     - 5975.0046
     - 6109.1233
     - 5835.6263
   * - f_c3_v1000_mhz
     - 5627.0255
     - 5654.3540
     - 5758.0936
     - 5471.2854
   * - f_c4_v200_mhz
     - 5945.0358
     - 5941.2092
     - 6075.0616
     - 5795.7186
   * - f_c4_v1000_mhz
     - 5597.3687
     - 5623.9255
     - 5728.3768
     - 5436.8926
   * - f_c5_v200_mhz
     - 5911.6320
     - 5907.5776
     - 6041.0494
     - 5756.7214
   * - f_c5_v1000_mhz
     - 5567.4297
     - 5593.4941
     - 5698.6147
     - 5402.8960
   * - f_c6_v200_mhz
     - 5879.1210
     - 5875.4772
     - 6008.9134
     - 5719.0880
   * - f_c6_v1000_mhz
     - 5538.4646
     - 5564.2501
     - 5670.3420
     - 5370.0168
   * - f_c7_v200_mhz
     - 5847.1428
     - 5843.4521
     - 5976.9711
     - 5682.0429
   * - f_c7_v1000_mhz
     - 5509.8024
     - 5535.0356
     - 5642.1605
     - 5337.4558
   * - swing_c0_v200_mvpp
     - 1714.93
     - 1420.22
     - 1338.53
     - 1518.15
   * - swing_c0_v1000_mvpp
     - 1622.85
     - 1310.67
     - 1243.75
     - 1383.38
   * - swing_c1_v200_mvpp
     - 1735.52
     - 1438.42
     - 1352.61
     - 1537.76
   * - swing_c1_v1000_mvpp
     - 1650.09
     - 1332.10
     - 1258.64
     - 1405.03
   * - swing_c2_v200_mvpp
     - 1753.11
     - 1453.48
     - 1363.93
     - 1555.96
   * - swing_c2_v1000_mvpp
     - 1675.44
     - 1350.11
     - 1270.57
     - 1424.14
   * - swing_c3_v200_mvpp
     - 1770.71
     - 1469.44
     - 1376.45
     - 1574.62
   * - swing_c3_v1000_mvpp
     - 1701.86
     - 1370.40
     - 1283.80
     - 1444.74
   * - swing_c4_v200_mvpp
     - 1786.71
     - 1482.92
     - 1385.95
     - 1591.81
   * - swing_c4_v1000_mvpp
     - 1723.27
     - 1387.60
     - 1293.76
     - 1463.15
   * - swing_c5_v200_mvpp
     - 1802.72
     - 1496.86
     - 1396.39
     - 1609.46
   * - swing_c5_v1000_mvpp
     - 1746.38
     - 1405.99
     - 1305.42
     - 1483.15
   * - swing_c6_v200_mvpp
     - 1816.87
     - 1508.60
     - 1404.09
     - 1625.35
   * - swing_c6_v1000_mvpp
     - 1767.56
     - 1421.20
     - 1313.96
     - 1501.07
   * - swing_c7_v200_mvpp
     - 1831.10
     - 1520.80
     - 1412.65
     - 1641.69
   * - swing_c7_v1000_mvpp
     - 1789.02
     - 1438.62
     - 1323.43
     - 1519.97
   * - bracket_mhz
     - 214.8289
     - 189.9644
     - 82.8395
     - 88.4655
   * - band_margin_mhz
     - 97.9745
     - 70.6460
     - 82.8395
     - 88.4655
   * - overlap_mhz
     - 308.6783
     - 279.2019
     - 306.6291
     - 312.0262
   * - swing_mvpp
     - 1622.85
     - 1310.67
     - 1243.75
     - 1383.38
   * - power_mw
     - 9.7175
     - 9.1478
     - 8.3762
     - 8.8188
   * - feed_ripple_mv
     - 7.248
     - 5.720
     - 6.187
     - 6.738
   * - stress_buf_ds_n_v
     - 1.0847
     - 0.9320
     - 0.9672
     - 1.0422
   * - stress_buf_ds_p_v
     - 1.0846
     - 0.9318
     - 0.9676
     - 1.0420
   * - stress_buf_gd_n_v
     - 0.8662
     - 0.6982
     - 0.6779
     - 0.6902
   * - stress_buf_gd_p_v
     - 0.8653
     - 0.6976
     - 0.6773
     - 0.6896
   * - stress_buf_gs_n_v
     - 0.9644
     - 0.8574
     - 0.9366
     - 0.9006
   * - stress_buf_gs_p_v
     - 0.9639
     - 0.8571
     - 0.9365
     - 0.9005
   * - stress_pair_a_v
     - 1.3946
     - 1.1865
     - 1.2037
     - 1.1467
   * - stress_pair_b_v
     - 1.3955
     - 1.1872
     - 1.2046
     - 1.1474
   * - stress_pair_gd_v
     - 1.3856
     - 1.1662
     - 1.1845
     - 1.1369
   * - stress_sink_n_v
     - 1.2196
     - 0.9344
     - 0.8634
     - 1.1422
   * - stress_sink_p_v
     - 1.2195
     - 0.9342
     - 0.8631
     - 1.1419
   * - stress_sw0_ds_v
     - 0.6054
     - 0.5139
     - 0.5194
     - 0.5516
   * - stress_sw0_ga_v
     - 1.2357
     - 0.9443
     - 0.9393
     - 1.2314
   * - stress_sw0_gb_v
     - 1.2363
     - 0.9569
     - 0.9432
     - 1.2318
   * - stress_sw1_ds_v
     - 0.5964
     - 0.5075
     - 0.5159
     - 0.5452
   * - stress_sw1_ga_v
     - 1.2256
     - 0.9324
     - 0.9343
     - 1.2235
   * - stress_sw1_gb_v
     - 1.2262
     - 0.9449
     - 0.9351
     - 1.2239
   * - stress_sw2_ds_v
     - 0.5784
     - 0.4940
     - 0.5075
     - 0.5323
   * - stress_sw2_ga_v
     - 1.2199
     - 0.9278
     - 0.9315
     - 1.2191
   * - stress_sw2_gb_v
     - 1.2204
     - 0.9356
     - 0.9324
     - 1.2195
   * - stress_tail_ds_v
     - 0.8627
     - 0.6342
     - 0.5838
     - 0.9035
   * - stress_tail_gd_v
     - 0.2685
     - 0.3068
     - 0.4301
     - 0.3404
   * - stress_var_a_v
     - 1.3504
     - 1.3025
     - 1.3222
     - 1.3189
   * - stress_var_b_v
     - 1.3503
     - 1.3026
     - 1.3220
     - 1.3188
   * - floor_sw0_a_v
     - -0.0163
     - 0.0744
     - 0.0911
     - 0.0127
   * - floor_sw0_b_v
     - -0.0164
     - 0.0743
     - 0.0910
     - 0.0128
   * - floor_sw1_a_v
     - -0.0213
     - 0.0712
     - 0.0888
     - 0.0091
   * - floor_sw1_b_v
     - -0.0214
     - 0.0710
     - 0.0886
     - 0.0091
   * - floor_sw2_a_v
     - -0.0230
     - 0.0703
     - 0.0881
     - 0.0080
   * - floor_sw2_b_v
     - -0.0230
     - 0.0701
     - 0.0880
     - 0.0080
   * - stress_peak_v
     - 1.3955
     - 1.3026
     - 1.3222
     - 1.3189
   * - node_floor_v
     - -0.0230
     - 0.0701
     - 0.0880
     - 0.0080
   * - dead_points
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
   * - f_res_c0_v200_mhz
     - 6279.9435
     - 6193.0761
     - 6316.5074
     - 6083.0641
   * - margin_c0_v200
     - 6.4943
     - 4.2518
     - 4.3618
     - 5.2883
   * - f_res_c0_v1000_mhz
     - 5769.9626
     - 5777.3483
     - 5829.5481
     - 5569.4218
   * - margin_c0_v1000
     - 5.4665
     - 3.6950
     - 3.7092
     - 4.4029
   * - f_res_c1_v200_mhz
     - 6242.8332
     - 6156.6551
     - 6278.7176
     - 6038.3777
   * - margin_c1_v200
     - 6.5753
     - 4.2970
     - 4.3833
     - 5.3285
   * - f_res_c1_v1000_mhz
     - 5740.9977
     - 5747.5671
     - 5799.5970
     - 5534.8764
   * - margin_c1_v1000
     - 5.5529
     - 3.7443
     - 3.7406
     - 4.4560
   * - f_res_c2_v200_mhz
     - 6206.4583
     - 6120.9928
     - 6241.7773
     - 5994.6979
   * - margin_c2_v200
     - 6.6409
     - 4.3294
     - 4.3888
     - 5.3581
   * - f_res_c2_v1000_mhz
     - 5712.5388
     - 5718.3521
     - 5770.2561
     - 5500.9978
   * - margin_c2_v1000
     - 5.6258
     - 3.7823
     - 3.7579
     - 4.4995
   * - f_res_c3_v200_mhz
     - 6170.7189
     - 6085.9061
     - 6205.4495
     - 5951.9811
   * - margin_c3_v200
     - 6.7147
     - 4.3689
     - 4.4013
     - 5.3944
   * - f_res_c3_v1000_mhz
     - 5684.5046
     - 5689.5433
     - 5741.3292
     - 5467.7615
   * - margin_c3_v1000
     - 5.7055
     - 3.8262
     - 3.7807
     - 4.5480
   * - f_res_c4_v200_mhz
     - 6136.2376
     - 6052.0924
     - 6170.4832
     - 5910.8157
   * - margin_c4_v200
     - 6.7759
     - 4.3969
     - 4.4003
     - 5.4226
   * - f_res_c4_v1000_mhz
     - 5657.3933
     - 5661.7343
     - 5713.4341
     - 5435.6374
   * - margin_c4_v1000
     - 5.7735
     - 3.8595
     - 3.7911
     - 4.5885
   * - f_res_c5_v200_mhz
     - 6102.3886
     - 6018.8572
     - 6136.1530
     - 5870.5887
   * - margin_c5_v200
     - 6.8455
     - 4.4322
     - 4.4056
     - 5.4575
   * - f_res_c5_v1000_mhz
     - 5630.7121
     - 5634.3428
     - 5685.9768
     - 5404.1367
   * - margin_c5_v1000
     - 5.8487
     - 3.8992
     - 3.8064
     - 4.6363
   * - f_res_c6_v200_mhz
     - 6069.1534
     - 5986.2658
     - 6102.5197
     - 5831.1899
   * - margin_c6_v200
     - 6.9017
     - 4.4562
     - 4.3979
     - 5.4833
   * - f_res_c6_v1000_mhz
     - 5604.4606
     - 5607.4344
     - 5659.0259
     - 5373.2178
   * - margin_c6_v1000
     - 5.9119
     - 3.9286
     - 3.8101
     - 4.6717
   * - f_res_c7_v200_mhz
     - 6036.4562
     - 5954.1709
     - 6069.4321
     - 5792.5937
   * - margin_c7_v200
     - 6.9655
     - 4.4856
     - 4.3944
     - 5.5150
   * - f_res_c7_v1000_mhz
     - 5578.5682
     - 5580.8836
     - 5632.4551
     - 5342.8300
   * - margin_c7_v1000
     - 5.9816
     - 3.9626
     - 3.8169
     - 4.7137
   * - margin
     - 5.4665
     - 3.6950
     - 3.7092
     - 4.4029

Bench powerdown
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - idd_c0_ua
     - 0.0106
     - 0.3008
     - 0.0100
     - 0.0106
   * - idd_c7_ua
     - 0.0050
     - 0.3135
     - 0.0100
     - 0.0050
   * - idd_ua
     - 0.0106
     - 0.3135
     - 0.0100
     - 0.0106

Bench wakeup
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - logic_low
     - logic_high
   * - t_core_ns_c0_v600
     - 250.939
     - 250.443
   * - t_ready_ns_c0_v600
     - 500.253
     - 500.204
   * - final_freq_mhz_c0_v600
     - 5801.9580
     - 5792.0498
   * - final_amp_mv_c0_v600
     - 715.23
     - 653.44
   * - settle_ns_c0_v600
     - 94.783
     - 91.659
   * - ready_margin_ns_c0_v600
     - 154.531
     - 158.102
   * - kick_mv_c0_v600
     - 0.0690
     - 0.4002
   * - tailbias_dip_mv_c0_v600
     - 23.228
     - 147.528
   * - freq_error_200ns_mhz_c0_v600
     - 0.0527
     - 0.0769
   * - t_core_ns_c7_v1000
     - 850.964
     - 850.450
   * - t_ready_ns_c7_v1000
     - 1100.255
     - 1100.205
   * - final_freq_mhz_c7_v1000
     - 5486.2666
     - 5483.5671
   * - final_amp_mv_c7_v1000
     - 760.18
     - 680.70
   * - settle_ns_c7_v1000
     - 91.165
     - 91.035
   * - ready_margin_ns_c7_v1000
     - 158.126
     - 158.720
   * - kick_mv_c7_v1000
     - 0.0687
     - 0.3743
   * - tailbias_dip_mv_c7_v1000
     - 26.912
     - 170.651
   * - freq_error_200ns_mhz_c7_v1000
     - -0.0564
     - 0.1399
   * - settle_ns
     - 94.783
     - 91.659
   * - ready_margin_ns
     - 154.531
     - 158.102
   * - kick_mv
     - 0.0690
     - 0.4002
   * - tailbias_dip_mv
     - 26.912
     - 170.651
   * - freq_error_200ns_mhz
     - -0.0564
     - 0.1399
