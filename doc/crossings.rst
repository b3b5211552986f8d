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
     - fast_cold: 211.9160 (met); fast_hot_low: 190.0244 (met); slow_bcs: 82.5545 (met); fast_wcs: 85.9465 (met)
   * - oscillates
     - at least 0 MHz
     - fast_cold: 211.9160 (met); fast_hot_low: 190.0244 (met); slow_bcs: 82.5545 (met); fast_wcs: 85.9465 (met)
   * - band_coverage
     - at least 0 MHz
     - fast_cold: 99.2350 (met); fast_hot_low: 70.7276 (met); slow_bcs: 82.5545 (met); fast_wcs: 85.9465 (met)
   * - band_coverage_mismatch
     - at least 0 MHz
     - fast_cold: 99.2350 (met); fast_hot_low: 70.7276 (met); slow_bcs: 82.5545 (met); fast_wcs: 85.9465 (met)
   * - code_overlap
     - at least 0 MHz
     - fast_cold: 307.1051 (met); fast_hot_low: 277.3810 (met); slow_bcs: 305.7755 (met); fast_wcs: 311.2554 (met)
   * - output_swing
     - at least 400 mV
     - fast_cold: 1622.85 (met); fast_hot_low: 1310.37 (met); slow_bcs: 1242.25 (met); fast_wcs: 1383.38 (met)
   * - output_swing_target
     - at least 500 mV
     - fast_cold: 1622.85 (met); fast_hot_low: 1310.37 (met); slow_bcs: 1242.25 (met); fast_wcs: 1383.38 (met)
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
     - logic_low: 95.989 (met); logic_high: 91.659 (met)
   * - powerdown_current
     - at most 1 uA
     - fast_cold: 0.0106 (met); fast_hot_low: 0.3135 (met); slow_bcs: 0.0100 (met); fast_wcs: 0.0106 (met)
   * - supply_power
     - at most 12 mW
     - fast_cold: 9.6857 (met); fast_hot_low: 9.1469 (met); slow_bcs: 8.3582 (met); fast_wcs: 8.7915 (met)
   * - ready_after_settle
     - at least 0 ns
     - logic_low: 153.325 (met); logic_high: 158.103 (met)
   * - device_stress
     - at most 1.5 V
     - fast_cold: 1.3955 (met); fast_hot_low: 1.3023 (met); slow_bcs: 1.3218 (met); fast_wcs: 1.3189 (met)
   * - switch_node_floor
     - at least -0.2 V
     - fast_cold: -0.0233 (met); fast_hot_low: 0.0704 (met); slow_bcs: 0.0880 (met); fast_wcs: 0.0079 (met)
   * - feed_ripple
     - at most 20 mV
     - fast_cold: 6.058 (met); fast_hot_low: 4.036 (met); slow_bcs: 4.664 (met); fast_wcs: 5.541 (met)
   * - crossing_stress
     - at most 1.5 V
     - fast_cold: 1.3955 (met); fast_hot_low: 1.3023 (met); slow_bcs: 1.3218 (met); fast_wcs: 1.3189 (met)
   * - crossing_node_floor
     - at least -0.2 V
     - fast_cold: -0.0233 (met); fast_hot_low: 0.0704 (met); slow_bcs: 0.0880 (met); fast_wcs: 0.0079 (met)
   * - crossing_feed_ripple
     - at most 20 mV
     - fast_cold: 6.058 (met); fast_hot_low: 3.932 (met); slow_bcs: 4.664 (met); fast_wcs: 5.423 (met)
   * - crossing_output_swing
     - at least 400 mV
     - fast_cold: 1622.85 (met); fast_hot_low: 1310.37 (met); slow_bcs: 1242.25 (met); fast_wcs: 1383.38 (met)
   * - crossing_top_code
     - at least 5875 MHz
     - fast_cold: 6086.9160 (met); fast_hot_low: 6082.7093 (met); slow_bcs: 6220.3590 (met); fast_wcs: 5960.9465 (met)
   * - crossing_bottom_code
     - at most 5725 MHz
     - fast_cold: 5508.6146 (met); fast_hot_low: 5534.9756 (met); slow_bcs: 5642.4455 (met); fast_wcs: 5336.1164 (met)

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
     - 6086.9160
     - 6082.7093
     - 6220.3590
     - 5960.9465
   * - f_c0_v1000_mhz
     - 5722.5687
     - 5752.7841
     - 5855.2653
     - 5579.6699
   * - f_c7_v200_mhz
     - 5844.3723
     - 5841.5657
     - 5976.3577
     - 5679.8599
   * - f_c7_v1000_mhz
     - 5508.6146
     - 5534.9756
     - 5642.4455
     - 5336.1164
   * - swing_c0_v200_mvpp
     - 1713.39
     - 1418.84
     - 1334.74
     - 1518.15
   * - swing_c0_v1000_mvpp
     - 1622.85
     - 1310.37
     - 1242.25
     - 1383.38
   * - swing_c7_v200_mvpp
     - 1825.14
     - 1519.85
     - 1408.39
     - 1641.24
   * - swing_c7_v1000_mvpp
     - 1788.79
     - 1438.39
     - 1321.49
     - 1519.97
   * - swing_mvpp
     - 1622.85
     - 1310.37
     - 1242.25
     - 1383.38
   * - power_mw
     - 9.6857
     - 9.1469
     - 8.3582
     - 8.7915
   * - feed_ripple_mv
     - 6.058
     - 3.932
     - 4.664
     - 5.423
   * - stress_buf_ds_n_v
     - 1.0826
     - 0.9311
     - 0.9657
     - 1.0419
   * - stress_buf_ds_p_v
     - 1.0829
     - 0.9308
     - 0.9655
     - 1.0418
   * - stress_buf_gd_n_v
     - 0.8663
     - 0.6982
     - 0.6776
     - 0.6902
   * - stress_buf_gd_p_v
     - 0.8653
     - 0.6975
     - 0.6773
     - 0.6896
   * - stress_buf_gs_n_v
     - 0.9644
     - 0.8572
     - 0.9360
     - 0.9006
   * - stress_buf_gs_p_v
     - 0.9639
     - 0.8570
     - 0.9361
     - 0.9005
   * - stress_pair_a_v
     - 1.3946
     - 1.1862
     - 1.2032
     - 1.1467
   * - stress_pair_b_v
     - 1.3955
     - 1.1872
     - 1.2040
     - 1.1474
   * - stress_pair_gd_v
     - 1.3856
     - 1.1661
     - 1.1841
     - 1.1369
   * - stress_sink_n_v
     - 1.2197
     - 0.9341
     - 0.8633
     - 1.1422
   * - stress_sink_p_v
     - 1.2195
     - 0.9338
     - 0.8631
     - 1.1419
   * - stress_sw0_ds_v
     - 0.5562
     - 0.4768
     - 0.4958
     - 0.5169
   * - stress_sw0_ga_v
     - 1.2358
     - 0.9386
     - 0.9392
     - 1.2314
   * - stress_sw0_gb_v
     - 1.2364
     - 0.9392
     - 0.9398
     - 1.2318
   * - stress_sw1_ds_v
     - 0.5555
     - 0.4763
     - 0.4952
     - 0.5163
   * - stress_sw1_ga_v
     - 1.2257
     - 0.9319
     - 0.9343
     - 1.2235
   * - stress_sw1_gb_v
     - 1.2263
     - 0.9325
     - 0.9349
     - 1.2238
   * - stress_sw2_ds_v
     - 0.5527
     - 0.4739
     - 0.4928
     - 0.5140
   * - stress_sw2_ga_v
     - 1.2199
     - 0.9278
     - 0.9314
     - 1.2190
   * - stress_sw2_gb_v
     - 1.2205
     - 0.9286
     - 0.9322
     - 1.2195
   * - stress_tail_ds_v
     - 0.8594
     - 0.6326
     - 0.5831
     - 0.8966
   * - stress_tail_gd_v
     - 0.2655
     - 0.3064
     - 0.4291
     - 0.3339
   * - stress_var_a_v
     - 1.3504
     - 1.3023
     - 1.3218
     - 1.3189
   * - stress_var_b_v
     - 1.3503
     - 1.3022
     - 1.3216
     - 1.3188
   * - floor_sw0_a_v
     - -0.0166
     - 0.0745
     - 0.0911
     - 0.0126
   * - floor_sw0_b_v
     - -0.0166
     - 0.0743
     - 0.0909
     - 0.0125
   * - floor_sw1_a_v
     - -0.0216
     - 0.0714
     - 0.0889
     - 0.0091
   * - floor_sw1_b_v
     - -0.0217
     - 0.0712
     - 0.0886
     - 0.0090
   * - floor_sw2_a_v
     - -0.0231
     - 0.0705
     - 0.0883
     - 0.0080
   * - floor_sw2_b_v
     - -0.0233
     - 0.0704
     - 0.0880
     - 0.0079
   * - stress_peak_v
     - 1.3955
     - 1.3023
     - 1.3218
     - 1.3189
   * - node_floor_v
     - -0.0233
     - 0.0704
     - 0.0880
     - 0.0079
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
     - 6086.9160
     - 6082.7093
     - 6220.3590
     - 5960.9465
   * - f_c0_v1000_mhz
     - 5722.5687
     - 5752.7841
     - 5855.2653
     - 5579.6699
   * - f_c1_v200_mhz
     - 6048.9789
     - 6044.9479
     - 6181.6129
     - 5916.9690
   * - f_c1_v1000_mhz
     - 5689.2815
     - 5718.9238
     - 5821.8126
     - 5542.0454
   * - f_c2_v200_mhz
     - 6012.5102
     - 6008.9155
     - 6145.0356
     - 5874.6140
   * - f_c2_v1000_mhz
     - 5657.2971
     - 5686.5863
     - 5790.0819
     - 5505.6538
   * - f_c3_v200_mhz
     - 5976.5667
     - 5973.0727
     - 6108.4074
     - 5832.9772
   * - f_c3_v1000_mhz
     - 5625.7650
     - 5654.2724
     - 5758.2715
     - 5469.7040
   * - f_c4_v200_mhz
     - 5942.4332
     - 5939.3170
     - 6074.4013
     - 5793.1851
   * - f_c4_v1000_mhz
     - 5596.1379
     - 5623.8540
     - 5728.5781
     - 5435.3854
   * - f_c5_v200_mhz
     - 5908.7946
     - 5905.7012
     - 6040.4220
     - 5754.3905
   * - f_c5_v1000_mhz
     - 5566.1965
     - 5593.4212
     - 5698.8307
     - 5401.4670
   * - f_c6_v200_mhz
     - 5876.3942
     - 5873.6012
     - 6008.2874
     - 5716.7657
   * - f_c6_v1000_mhz
     - 5537.2672
     - 5564.1847
     - 5670.5822
     - 5368.6046
   * - f_c7_v200_mhz
     - 5844.3723
     - 5841.5657
     - 5976.3577
     - 5679.8599
   * - f_c7_v1000_mhz
     - 5508.6146
     - 5534.9756
     - 5642.4455
     - 5336.1164
   * - swing_c0_v200_mvpp
     - 1713.39
     - 1418.84
     - 1334.74
     - 1518.15
   * - swing_c0_v1000_mvpp
     - 1622.85
     - 1310.37
     - 1242.25
     - 1383.38
   * - swing_c1_v200_mvpp
     - 1732.58
     - 1437.23
     - 1348.81
     - 1537.71
   * - swing_c1_v1000_mvpp
     - 1650.09
     - 1331.98
     - 1257.13
     - 1405.03
   * - swing_c2_v200_mvpp
     - 1749.33
     - 1452.08
     - 1360.21
     - 1555.64
   * - swing_c2_v1000_mvpp
     - 1675.09
     - 1350.11
     - 1268.98
     - 1424.14
   * - swing_c3_v200_mvpp
     - 1767.46
     - 1468.13
     - 1372.09
     - 1574.46
   * - swing_c3_v1000_mvpp
     - 1701.86
     - 1370.09
     - 1282.03
     - 1444.74
   * - swing_c4_v200_mvpp
     - 1782.94
     - 1481.24
     - 1381.79
     - 1591.81
   * - swing_c4_v1000_mvpp
     - 1722.98
     - 1387.04
     - 1292.04
     - 1463.15
   * - swing_c5_v200_mvpp
     - 1797.77
     - 1495.78
     - 1392.63
     - 1609.10
   * - swing_c5_v1000_mvpp
     - 1746.34
     - 1405.33
     - 1303.63
     - 1483.15
   * - swing_c6_v200_mvpp
     - 1811.87
     - 1507.27
     - 1400.30
     - 1625.12
   * - swing_c6_v1000_mvpp
     - 1767.49
     - 1421.12
     - 1312.06
     - 1501.07
   * - swing_c7_v200_mvpp
     - 1825.14
     - 1519.85
     - 1408.39
     - 1641.24
   * - swing_c7_v1000_mvpp
     - 1788.79
     - 1438.39
     - 1321.49
     - 1519.97
   * - bracket_mhz
     - 211.9160
     - 190.0244
     - 82.5545
     - 85.9465
   * - band_margin_mhz
     - 99.2350
     - 70.7276
     - 82.5545
     - 85.9465
   * - overlap_mhz
     - 307.1051
     - 277.3810
     - 305.7755
     - 311.2554
   * - swing_mvpp
     - 1622.85
     - 1310.37
     - 1242.25
     - 1383.38
   * - power_mw
     - 9.6857
     - 9.1469
     - 8.3582
     - 8.7915
   * - feed_ripple_mv
     - 6.058
     - 4.036
     - 4.664
     - 5.541
   * - stress_buf_ds_n_v
     - 1.0826
     - 0.9311
     - 0.9657
     - 1.0419
   * - stress_buf_ds_p_v
     - 1.0829
     - 0.9308
     - 0.9655
     - 1.0418
   * - stress_buf_gd_n_v
     - 0.8663
     - 0.6982
     - 0.6776
     - 0.6902
   * - stress_buf_gd_p_v
     - 0.8653
     - 0.6975
     - 0.6773
     - 0.6896
   * - stress_buf_gs_n_v
     - 0.9644
     - 0.8572
     - 0.9360
     - 0.9006
   * - stress_buf_gs_p_v
     - 0.9639
     - 0.8570
     - 0.9361
     - 0.9005
   * - stress_pair_a_v
     - 1.3946
     - 1.1862
     - 1.2032
     - 1.1467
   * - stress_pair_b_v
     - 1.3955
     - 1.1872
     - 1.2040
     - 1.1474
   * - stress_pair_gd_v
     - 1.3856
     - 1.1661
     - 1.1841
     - 1.1369
   * - stress_sink_n_v
     - 1.2197
     - 0.9341
     - 0.8633
     - 1.1422
   * - stress_sink_p_v
     - 1.2195
     - 0.9338
     - 0.8631
     - 1.1419
   * - stress_sw0_ds_v
     - 0.6054
     - 0.5137
     - 0.5192
     - 0.5516
   * - stress_sw0_ga_v
     - 1.2358
     - 0.9443
     - 0.9392
     - 1.2314
   * - stress_sw0_gb_v
     - 1.2364
     - 0.9567
     - 0.9429
     - 1.2318
   * - stress_sw1_ds_v
     - 0.5964
     - 0.5074
     - 0.5158
     - 0.5452
   * - stress_sw1_ga_v
     - 1.2257
     - 0.9322
     - 0.9343
     - 1.2235
   * - stress_sw1_gb_v
     - 1.2263
     - 0.9447
     - 0.9350
     - 1.2238
   * - stress_sw2_ds_v
     - 0.5784
     - 0.4938
     - 0.5072
     - 0.5323
   * - stress_sw2_ga_v
     - 1.2199
     - 0.9278
     - 0.9314
     - 1.2190
   * - stress_sw2_gb_v
     - 1.2205
     - 0.9356
     - 0.9324
     - 1.2195
   * - stress_tail_ds_v
     - 0.8594
     - 0.6326
     - 0.5831
     - 0.8966
   * - stress_tail_gd_v
     - 0.2655
     - 0.3064
     - 0.4291
     - 0.3339
   * - stress_var_a_v
     - 1.3504
     - 1.3023
     - 1.3218
     - 1.3189
   * - stress_var_b_v
     - 1.3503
     - 1.3022
     - 1.3216
     - 1.3188
   * - floor_sw0_a_v
     - -0.0166
     - 0.0745
     - 0.0911
     - 0.0126
   * - floor_sw0_b_v
     - -0.0166
     - 0.0743
     - 0.0909
     - 0.0125
   * - floor_sw1_a_v
     - -0.0216
     - 0.0714
     - 0.0889
     - 0.0091
   * - floor_sw1_b_v
     - -0.0217
     - 0.0712
     - 0.0886
     - 0.0090
   * - floor_sw2_a_v
     - -0.0231
     - 0.0705
     - 0.0883
     - 0.0080
   * - floor_sw2_b_v
     - -0.0233
     - 0.0704
     - 0.0880
     - 0.0079
   * - stress_peak_v
     - 1.3955
     - 1.3023
     - 1.3218
     - 1.3189
   * - node_floor_v
     - -0.0233
     - 0.0704
     - 0.0880
     - 0.0079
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
     - 250.935
     - 250.441
   * - t_ready_ns_c0_v600
     - 500.249
     - 500.203
   * - final_freq_mhz_c0_v600
     - 5801.9375
     - 5792.0022
   * - final_amp_mv_c0_v600
     - 715.19
     - 653.31
   * - settle_ns_c0_v600
     - 95.989
     - 91.659
   * - ready_margin_ns_c0_v600
     - 153.325
     - 158.103
   * - kick_mv_c0_v600
     - 0.0693
     - 0.4006
   * - tailbias_dip_mv_c0_v600
     - 23.170
     - 147.479
   * - freq_error_200ns_mhz_c0_v600
     - 0.0867
     - 0.1037
   * - t_core_ns_c7_v1000
     - 850.959
     - 850.447
   * - t_ready_ns_c7_v1000
     - 1100.248
     - 1100.204
   * - final_freq_mhz_c7_v1000
     - 5486.2680
     - 5483.5688
   * - final_amp_mv_c7_v1000
     - 759.69
     - 680.33
   * - settle_ns_c7_v1000
     - 91.346
     - 91.037
   * - ready_margin_ns_c7_v1000
     - 157.944
     - 158.721
   * - kick_mv_c7_v1000
     - 0.0687
     - 0.3759
   * - tailbias_dip_mv_c7_v1000
     - 26.523
     - 169.488
   * - freq_error_200ns_mhz_c7_v1000
     - -0.0546
     - 0.1079
   * - settle_ns
     - 95.989
     - 91.659
   * - ready_margin_ns
     - 153.325
     - 158.103
   * - kick_mv
     - 0.0693
     - 0.4006
   * - tailbias_dip_mv
     - 26.523
     - 169.488
   * - freq_error_200ns_mhz
     - 0.0867
     - 0.1079
