Crossings
=========

These are the figures of ``make crossings``, which runs the benches of
``signoff/vco_crossings.toml`` on the schematic at the crossings that the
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
     - fast_cold: 257.4270 (met); fast_hot_low: 230.9886 (met); slow_bcs: 103.6986 (met); fast_wcs: 300.8801 (met)
   * - oscillates
     - at least 0 MHz
     - fast_cold: 257.4270 (met); fast_hot_low: 230.9886 (met); slow_bcs: 103.6986 (met); fast_wcs: 300.8801 (met)
   * - band_coverage
     - at least 0 MHz
     - fast_cold: 101.2974 (met); fast_hot_low: 98.9715 (met); slow_bcs: 103.6986 (met); fast_wcs: 126.1923 (met)
   * - band_coverage_mismatch
     - at least 0 MHz
     - fast_cold: 101.2974 (met); fast_hot_low: 98.9715 (met); slow_bcs: 103.6986 (met); fast_wcs: 126.1923 (met)
   * - code_overlap
     - at least 0 MHz
     - fast_cold: 328.7435 (met); fast_hot_low: 293.3776 (met); slow_bcs: 329.2409 (met); fast_wcs: 325.9152 (met)
   * - output_swing
     - at least 400 mV
     - fast_cold: 1677.92 (met); fast_hot_low: 1372.84 (met); slow_bcs: 1285.44 (met); fast_wcs: 1435.68 (met)
   * - output_swing_target
     - at least 500 mV
     - fast_cold: 1677.92 (met); fast_hot_low: 1372.84 (met); slow_bcs: 1285.44 (met); fast_wcs: 1435.68 (met)
   * - startup_margin
     - at least 2
     - fast_cold: 5.9679 (met); fast_hot_low: 3.9502 (met); slow_bcs: 3.7915 (met); fast_wcs: 4.5586 (met)
   * - startup_margin_mismatch
     - at least 2
     - fast_cold: 5.9679 (met); fast_hot_low: 3.9502 (met); slow_bcs: 3.7915 (met); fast_wcs: 4.5586 (met)
   * - startup_target
     - at least 2.5
     - fast_cold: 5.9679 (met); fast_hot_low: 3.9502 (met); slow_bcs: 3.7915 (met); fast_wcs: 4.5586 (met)
   * - wakeup_time
     - at most 200 ns
     - logic_low: 98.143 (met); logic_high: 111.294 (met)
   * - powerdown_current
     - at most 1 uA
     - fast_cold: 0.0108 (met); fast_hot_low: 0.3137 (met); slow_bcs: 0.0101 (met); fast_wcs: 0.0108 (met)
   * - supply_power
     - at most 12 mW
     - fast_cold: 9.6747 (met); fast_hot_low: 9.1419 (met); slow_bcs: 8.3388 (met); fast_wcs: 8.7774 (met)
   * - ready_after_settle
     - at least 0 ns
     - logic_low: 151.289 (met); logic_high: 138.509 (met)
   * - device_stress
     - at most 1.5 V
     - fast_cold: 1.3760 (met); fast_hot_low: 1.3008 (met); slow_bcs: 1.3206 (met); fast_wcs: 1.3086 (met)
   * - switch_node_floor
     - at least -0.2 V
     - fast_cold: -0.0908 (met); fast_hot_low: 0.0273 (met); slow_bcs: 0.0473 (met); fast_wcs: -0.0423 (met)
   * - feed_ripple
     - at most 20 mV
     - fast_cold: 9.137 (met); fast_hot_low: 5.979 (met); slow_bcs: 6.901 (met); fast_wcs: 8.261 (met)
   * - crossing_stress
     - at most 1.5 V
     - fast_cold: 1.3747 (met); fast_hot_low: 1.3008 (met); slow_bcs: 1.3206 (met); fast_wcs: 1.3086 (met)
   * - crossing_node_floor
     - at least -0.2 V
     - fast_cold: -0.0908 (met); fast_hot_low: 0.0273 (met); slow_bcs: 0.0525 (met); fast_wcs: -0.0423 (met)
   * - crossing_feed_ripple
     - at most 20 mV
     - fast_cold: 9.137 (met); fast_hot_low: 5.979 (met); slow_bcs: 6.901 (met); fast_wcs: 8.261 (met)
   * - crossing_output_swing
     - at least 400 mV
     - fast_cold: 1677.92 (met); fast_hot_low: 1372.84 (met); slow_bcs: 1285.44 (met); fast_wcs: 1435.68 (met)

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
     - 6338.7282
     - 6341.7148
     - 6529.2424
     - 6175.8801
   * - f_c0_v1000_mhz
     - 5899.4069
     - 5940.5915
     - 6077.6828
     - 5723.3941
   * - f_c7_v200_mhz
     - 5851.0095
     - 5845.3004
     - 6009.7398
     - 5626.5878
   * - f_c7_v1000_mhz
     - 5467.5730
     - 5494.0114
     - 5621.3014
     - 5238.3841
   * - swing_c0_v200_mvpp
     - 1735.05
     - 1471.61
     - 1382.55
     - 1571.45
   * - swing_c0_v1000_mvpp
     - 1677.92
     - 1372.84
     - 1285.44
     - 1435.68
   * - swing_c7_v200_mvpp
     - 1814.73
     - 1517.36
     - 1409.33
     - 1603.62
   * - swing_c7_v1000_mvpp
     - 1789.49
     - 1438.91
     - 1308.00
     - 1482.81
   * - swing_mvpp
     - 1677.92
     - 1372.84
     - 1285.44
     - 1435.68
   * - power_mw
     - 9.6747
     - 9.1419
     - 8.3388
     - 8.7774
   * - feed_ripple_mv
     - 9.137
     - 5.979
     - 6.901
     - 8.261
   * - stress_buf_ds_n_v
     - 1.0921
     - 0.9359
     - 0.9667
     - 1.0397
   * - stress_buf_ds_p_v
     - 1.0927
     - 0.9357
     - 0.9664
     - 1.0398
   * - stress_buf_gd_n_v
     - 0.9081
     - 0.7196
     - 0.7266
     - 0.7013
   * - stress_buf_gd_p_v
     - 0.9080
     - 0.7194
     - 0.7229
     - 0.7013
   * - stress_buf_gs_n_v
     - 0.9932
     - 0.8726
     - 0.9660
     - 0.9123
   * - stress_buf_gs_p_v
     - 0.9932
     - 0.8719
     - 0.9653
     - 0.9118
   * - stress_pair_a_v
     - 1.3746
     - 1.1795
     - 1.2444
     - 1.1332
   * - stress_pair_b_v
     - 1.3747
     - 1.1787
     - 1.2439
     - 1.1330
   * - stress_pair_gd_v
     - 1.3642
     - 1.1617
     - 1.2277
     - 1.1242
   * - stress_sink_n_v
     - 1.2296
     - 0.9415
     - 0.8899
     - 1.1464
   * - stress_sink_p_v
     - 1.2296
     - 0.9411
     - 0.8881
     - 1.1464
   * - stress_sw0_ds_v
     - 0.8965
     - 0.7773
     - 0.8158
     - 0.7863
   * - stress_sw0_ga_v
     - 1.2494
     - 1.1001
     - 1.1042
     - 1.2417
   * - stress_sw0_gb_v
     - 1.2494
     - 1.0965
     - 1.1005
     - 1.2418
   * - stress_sw1_ds_v
     - 0.8961
     - 0.7770
     - 0.8157
     - 0.7860
   * - stress_sw1_ga_v
     - 1.2337
     - 1.0880
     - 1.0939
     - 1.2295
   * - stress_sw1_gb_v
     - 1.2338
     - 1.0851
     - 1.0908
     - 1.2296
   * - stress_sw2_ds_v
     - 0.8960
     - 0.7769
     - 0.8156
     - 0.7859
   * - stress_sw2_ga_v
     - 1.2246
     - 1.0816
     - 1.0884
     - 1.2225
   * - stress_sw2_gb_v
     - 1.2247
     - 1.0789
     - 1.0857
     - 1.2226
   * - stress_tail_ds_v
     - 0.8668
     - 0.6381
     - 0.5902
     - 0.9348
   * - stress_tail_gd_v
     - 0.2741
     - 0.3386
     - 0.4573
     - 0.3403
   * - stress_var_a_v
     - 1.3533
     - 1.3008
     - 1.3196
     - 1.3085
   * - stress_var_b_v
     - 1.3533
     - 1.3007
     - 1.3206
     - 1.3086
   * - floor_sw0_a_v
     - -0.0822
     - 0.0325
     - 0.0564
     - -0.0364
   * - floor_sw0_b_v
     - -0.0821
     - 0.0327
     - 0.0567
     - -0.0364
   * - floor_sw1_a_v
     - -0.0881
     - 0.0288
     - 0.0536
     - -0.0405
   * - floor_sw1_b_v
     - -0.0880
     - 0.0292
     - 0.0540
     - -0.0404
   * - floor_sw2_a_v
     - -0.0908
     - 0.0273
     - 0.0525
     - -0.0423
   * - floor_sw2_b_v
     - -0.0907
     - 0.0277
     - 0.0529
     - -0.0422
   * - stress_peak_v
     - 1.3747
     - 1.3008
     - 1.3206
     - 1.3086
   * - node_floor_v
     - -0.0908
     - 0.0273
     - 0.0525
     - -0.0423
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
     - 6338.7282
     - 6341.7148
     - 6529.2424
     - 6175.8801
   * - f_c0_v1000_mhz
     - 5899.4069
     - 5940.5915
     - 6077.6828
     - 5723.3941
   * - f_c1_v200_mhz
     - 6260.2951
     - 6261.9536
     - 6445.8488
     - 6086.5897
   * - f_c1_v1000_mhz
     - 5830.6586
     - 5869.8177
     - 6005.1143
     - 5645.9031
   * - f_c2_v200_mhz
     - 6185.0244
     - 6186.1252
     - 6366.9310
     - 6001.1923
   * - f_c2_v1000_mhz
     - 5764.9439
     - 5802.3507
     - 5936.1986
     - 5571.9068
   * - f_c3_v200_mhz
     - 6112.9096
     - 6112.4501
     - 6289.6157
     - 5919.6265
   * - f_c3_v1000_mhz
     - 5700.8803
     - 5736.2644
     - 5868.4689
     - 5500.1163
   * - f_c4_v200_mhz
     - 6042.9109
     - 6042.1328
     - 6216.2966
     - 5840.9228
   * - f_c4_v1000_mhz
     - 5639.6672
     - 5673.1938
     - 5804.0733
     - 5431.4252
   * - f_c5_v200_mhz
     - 5976.2974
     - 5973.9715
     - 6144.6202
     - 5766.3555
   * - f_c5_v1000_mhz
     - 5579.9048
     - 5611.3379
     - 5740.8316
     - 5364.7026
   * - f_c6_v200_mhz
     - 5912.4372
     - 5908.7564
     - 6076.4560
     - 5694.8843
   * - f_c6_v1000_mhz
     - 5522.2660
     - 5551.9227
     - 5680.4989
     - 5300.6726
   * - f_c7_v200_mhz
     - 5851.0095
     - 5845.3004
     - 6009.7398
     - 5626.5878
   * - f_c7_v1000_mhz
     - 5467.5730
     - 5494.0114
     - 5621.3014
     - 5238.3841
   * - swing_c0_v200_mvpp
     - 1735.05
     - 1471.61
     - 1382.55
     - 1571.45
   * - swing_c0_v1000_mvpp
     - 1677.92
     - 1372.84
     - 1285.44
     - 1435.68
   * - swing_c1_v200_mvpp
     - 1749.16
     - 1479.82
     - 1388.94
     - 1578.76
   * - swing_c1_v1000_mvpp
     - 1695.86
     - 1383.59
     - 1291.82
     - 1444.01
   * - swing_c2_v200_mvpp
     - 1762.44
     - 1487.10
     - 1393.97
     - 1585.99
   * - swing_c2_v1000_mvpp
     - 1713.14
     - 1391.69
     - 1294.80
     - 1450.11
   * - swing_c3_v200_mvpp
     - 1774.52
     - 1494.98
     - 1399.03
     - 1591.64
   * - swing_c3_v1000_mvpp
     - 1730.99
     - 1402.64
     - 1300.30
     - 1458.00
   * - swing_c4_v200_mvpp
     - 1786.77
     - 1501.08
     - 1403.30
     - 1598.34
   * - swing_c4_v1000_mvpp
     - 1747.86
     - 1410.59
     - 1301.92
     - 1463.71
   * - swing_c5_v200_mvpp
     - 1797.82
     - 1507.18
     - 1406.82
     - 1601.49
   * - swing_c5_v1000_mvpp
     - 1762.57
     - 1420.66
     - 1305.59
     - 1470.86
   * - swing_c6_v200_mvpp
     - 1806.45
     - 1512.30
     - 1408.28
     - 1603.54
   * - swing_c6_v1000_mvpp
     - 1778.61
     - 1428.74
     - 1306.38
     - 1476.17
   * - swing_c7_v200_mvpp
     - 1814.73
     - 1517.36
     - 1409.33
     - 1603.62
   * - swing_c7_v1000_mvpp
     - 1789.49
     - 1438.91
     - 1308.00
     - 1482.81
   * - bracket_mhz
     - 257.4270
     - 230.9886
     - 103.6986
     - 300.8801
   * - band_margin_mhz
     - 101.2974
     - 98.9715
     - 103.6986
     - 126.1923
   * - overlap_mhz
     - 328.7435
     - 293.3776
     - 329.2409
     - 325.9152
   * - swing_mvpp
     - 1677.92
     - 1372.84
     - 1285.44
     - 1435.68
   * - power_mw
     - 9.6747
     - 9.1419
     - 8.3388
     - 8.7774
   * - feed_ripple_mv
     - 9.137
     - 5.979
     - 6.901
     - 8.261
   * - stress_buf_ds_n_v
     - 1.0921
     - 0.9359
     - 0.9667
     - 1.0397
   * - stress_buf_ds_p_v
     - 1.0927
     - 0.9357
     - 0.9664
     - 1.0398
   * - stress_buf_gd_n_v
     - 0.9081
     - 0.7200
     - 0.7266
     - 0.7014
   * - stress_buf_gd_p_v
     - 0.9080
     - 0.7198
     - 0.7229
     - 0.7013
   * - stress_buf_gs_n_v
     - 0.9932
     - 0.8728
     - 0.9660
     - 0.9123
   * - stress_buf_gs_p_v
     - 0.9932
     - 0.8723
     - 0.9653
     - 0.9118
   * - stress_pair_a_v
     - 1.3760
     - 1.1798
     - 1.2444
     - 1.1332
   * - stress_pair_b_v
     - 1.3760
     - 1.1796
     - 1.2439
     - 1.1330
   * - stress_pair_gd_v
     - 1.3658
     - 1.1617
     - 1.2277
     - 1.1242
   * - stress_sink_n_v
     - 1.2296
     - 0.9416
     - 0.8899
     - 1.1465
   * - stress_sink_p_v
     - 1.2296
     - 0.9414
     - 0.8881
     - 1.1464
   * - stress_sw0_ds_v
     - 0.9059
     - 0.7773
     - 0.8158
     - 0.7863
   * - stress_sw0_ga_v
     - 1.2494
     - 1.1047
     - 1.1042
     - 1.2417
   * - stress_sw0_gb_v
     - 1.2494
     - 1.1007
     - 1.1005
     - 1.2418
   * - stress_sw1_ds_v
     - 0.9050
     - 0.7770
     - 0.8157
     - 0.7860
   * - stress_sw1_ga_v
     - 1.2337
     - 1.0904
     - 1.0939
     - 1.2295
   * - stress_sw1_gb_v
     - 1.2338
     - 1.0872
     - 1.0908
     - 1.2296
   * - stress_sw2_ds_v
     - 0.9013
     - 0.7769
     - 0.8156
     - 0.7859
   * - stress_sw2_ga_v
     - 1.2246
     - 1.0823
     - 1.0884
     - 1.2225
   * - stress_sw2_gb_v
     - 1.2247
     - 1.0797
     - 1.0857
     - 1.2226
   * - stress_tail_ds_v
     - 0.8668
     - 0.6381
     - 0.5902
     - 0.9348
   * - stress_tail_gd_v
     - 0.2741
     - 0.3386
     - 0.4573
     - 0.3403
   * - stress_var_a_v
     - 1.3533
     - 1.3008
     - 1.3197
     - 1.3085
   * - stress_var_b_v
     - 1.3533
     - 1.3007
     - 1.3206
     - 1.3086
   * - floor_sw0_a_v
     - -0.0822
     - 0.0325
     - 0.0490
     - -0.0364
   * - floor_sw0_b_v
     - -0.0821
     - 0.0327
     - 0.0497
     - -0.0364
   * - floor_sw1_a_v
     - -0.0881
     - 0.0288
     - 0.0473
     - -0.0405
   * - floor_sw1_b_v
     - -0.0880
     - 0.0292
     - 0.0480
     - -0.0404
   * - floor_sw2_a_v
     - -0.0908
     - 0.0273
     - 0.0480
     - -0.0423
   * - floor_sw2_b_v
     - -0.0907
     - 0.0277
     - 0.0486
     - -0.0422
   * - stress_peak_v
     - 1.3760
     - 1.3008
     - 1.3206
     - 1.3086
   * - node_floor_v
     - -0.0908
     - 0.0273
     - 0.0473
     - -0.0423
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
     - 6633.7186
     - 6548.5522
     - 6735.6077
     - 6373.2237
   * - margin_c0_v200
     - 7.5663
     - 4.9367
     - 5.1500
     - 6.0480
   * - f_res_c0_v1000_mhz
     - 5990.0847
     - 6021.9826
     - 6101.9124
     - 5740.8438
   * - margin_c0_v1000
     - 6.1583
     - 4.1797
     - 4.2320
     - 4.8812
   * - f_res_c1_v200_mhz
     - 6535.6604
     - 6452.3512
     - 6632.3572
     - 6262.4939
   * - margin_c1_v200
     - 7.4501
     - 4.8536
     - 5.0096
     - 5.8979
   * - f_res_c1_v1000_mhz
     - 5917.2310
     - 5946.4856
     - 6024.2759
     - 5659.0232
   * - margin_c1_v1000
     - 6.1289
     - 4.1452
     - 4.1663
     - 4.8235
   * - f_res_c2_v200_mhz
     - 6441.9803
     - 6360.4447
     - 6533.9392
     - 6157.4180
   * - margin_c2_v200
     - 7.3329
     - 4.7676
     - 4.8698
     - 5.7577
   * - f_res_c2_v1000_mhz
     - 5847.1072
     - 5873.9162
     - 5949.7230
     - 5580.6938
   * - margin_c2_v1000
     - 6.0903
     - 4.1034
     - 4.0927
     - 4.7638
   * - f_res_c3_v200_mhz
     - 6352.1231
     - 6272.1914
     - 6439.5911
     - 6057.3243
   * - margin_c3_v200
     - 7.2424
     - 4.7005
     - 4.7550
     - 5.6468
   * - f_res_c3_v1000_mhz
     - 5779.3673
     - 5803.8260
     - 5877.7600
     - 5505.4593
   * - margin_c3_v1000
     - 6.0667
     - 4.0738
     - 4.0333
     - 4.7200
   * - f_res_c4_v200_mhz
     - 6266.0357
     - 6187.6502
     - 6349.3843
     - 5962.0436
   * - margin_c4_v200
     - 7.1450
     - 4.6273
     - 4.6360
     - 5.5338
   * - f_res_c4_v1000_mhz
     - 5714.0285
     - 5736.3089
     - 5808.4906
     - 5433.2755
   * - margin_c4_v1000
     - 6.0317
     - 4.0355
     - 3.9649
     - 4.6675
   * - f_res_c5_v200_mhz
     - 6183.2890
     - 6106.3118
     - 6262.7475
     - 5871.0223
   * - margin_c5_v200
     - 7.0727
     - 4.5711
     - 4.5371
     - 5.4459
   * - f_res_c5_v1000_mhz
     - 5650.8209
     - 5671.0076
     - 5741.5447
     - 5363.8061
   * - margin_c5_v1000
     - 6.0123
     - 4.0089
     - 3.9089
     - 4.6304
   * - f_res_c6_v200_mhz
     - 6103.8375
     - 6028.2209
     - 6179.7034
     - 5784.1008
   * - margin_c6_v200
     - 6.9949
     - 4.5095
     - 4.4347
     - 5.3590
   * - f_res_c6_v1000_mhz
     - 5589.7549
     - 5607.9978
     - 5676.9868
     - 5296.9922
   * - margin_c6_v1000
     - 5.9842
     - 3.9752
     - 3.8459
     - 4.5895
   * - f_res_c7_v200_mhz
     - 6027.3053
     - 5952.9445
     - 6099.7848
     - 5700.8514
   * - margin_c7_v200
     - 6.9357
     - 4.4603
     - 4.3461
     - 5.2885
   * - f_res_c7_v1000_mhz
     - 5530.5890
     - 5546.9662
     - 5614.5008
     - 5232.5735
   * - margin_c7_v1000
     - 5.9679
     - 3.9502
     - 3.7915
     - 4.5586
   * - margin
     - 5.9679
     - 3.9502
     - 3.7915
     - 4.5586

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
     - 0.0108
     - 0.3011
     - 0.0100
     - 0.0108
   * - idd_c7_ua
     - 0.0052
     - 0.3137
     - 0.0101
     - 0.0052
   * - idd_ua
     - 0.0108
     - 0.3137
     - 0.0101
     - 0.0108

Bench wakeup
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - logic_low
     - logic_high
   * - t_core_ns_c0_v600
     - 250.816
     - 250.399
   * - t_ready_ns_c0_v600
     - 500.249
     - 500.202
   * - final_freq_mhz_c0_v600
     - 6021.2745
     - 6008.9411
   * - final_amp_mv_c0_v600
     - 751.50
     - 686.10
   * - settle_ns_c0_v600
     - 98.143
     - 111.294
   * - ready_margin_ns_c0_v600
     - 151.289
     - 138.509
   * - kick_mv_c0_v600
     - 0.1054
     - 0.4445
   * - tailbias_dip_mv_c0_v600
     - 18.661
     - 142.345
   * - freq_error_200ns_mhz_c0_v600
     - 0.0145
     - 0.1244
   * - t_core_ns_c7_v1000
     - 850.831
     - 850.401
   * - t_ready_ns_c7_v1000
     - 1100.249
     - 1100.203
   * - final_freq_mhz_c7_v1000
     - 5427.2715
     - 5428.2444
   * - final_amp_mv_c7_v1000
     - 750.99
     - 666.67
   * - settle_ns_c7_v1000
     - 89.744
     - 89.161
   * - ready_margin_ns_c7_v1000
     - 159.673
     - 160.640
   * - kick_mv_c7_v1000
     - 0.1103
     - 0.3736
   * - tailbias_dip_mv_c7_v1000
     - 20.020
     - 161.491
   * - freq_error_200ns_mhz_c7_v1000
     - -0.0850
     - 0.0577
   * - settle_ns
     - 98.143
     - 111.294
   * - ready_margin_ns
     - 151.289
     - 138.509
   * - kick_mv
     - 0.1103
     - 0.4445
   * - tailbias_dip_mv
     - 20.020
     - 161.491
   * - freq_error_200ns_mhz
     - -0.0850
     - 0.1244
