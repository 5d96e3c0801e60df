.. This file is written by scripts/datasheet.py from build/signoff/talus; make datasheet writes it again.

The model bench of the clean-clone CI run of commit 9f3247f gathered the model's inputs from block runs at each corner (model_inputs.json in build/signoff/talus/spec/model/CORNER) and compared the model's reading before trim with the reading of its own whole-channel transients at 0 and 70 C. The loaded core's branch currents and the switch charge at 17.5, 35 and 52.5 C lie on the straight line between the runs at 0 and 70 C (design notes, Model bench on two cores). The largest difference, model_error_c, is 0.023769 C at tt, 0.14279 C at slow_cold, 0.016361 C at fast_hot, against at most 0.5 C. The table below evaluates the model again on the same inputs and sets its nominal reading beside the channel bench's at each of the five temperatures. The channel bench holds filter_core as Magic's extraction of the drawn layout with identical parallel fingers written once (scripts/merge_fingers.py), and phase_gen and ptat_core as schematics.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 20 20

   * - Corner
     - Temperature (C)
     - Model (C)
     - Channel bench (C)
     - Model − channel (C)
   * - tt
     - 0
     - 3.421
     - 3.410
     - +0.011
   * - tt
     - 17.5
     - 21.985
     - 21.971
     - +0.014
   * - tt
     - 35
     - 40.654
     - 40.636
     - +0.018
   * - tt
     - 52.5
     - 59.427
     - 59.407
     - +0.020
   * - tt
     - 70
     - 78.306
     - 78.282
     - +0.024
   * - tt
     - error after trim
     - 0.196
     - 0.197
     - −0.001
   * - slow_cold
     - 0
     - 2.606
     - 2.506
     - +0.100
   * - slow_cold
     - 17.5
     - 21.130
     - 21.025
     - +0.105
   * - slow_cold
     - 35
     - 39.760
     - 39.646
     - +0.114
   * - slow_cold
     - 52.5
     - 58.495
     - 58.368
     - +0.127
   * - slow_cold
     - 70
     - 77.335
     - 77.193
     - +0.143
   * - slow_cold
     - error after trim
     - 0.197
     - 0.191
     - +0.006
   * - fast_hot
     - 0
     - 3.986
     - 3.979
     - +0.007
   * - fast_hot
     - 17.5
     - 22.587
     - 22.575
     - +0.012
   * - fast_hot
     - 35
     - 41.292
     - 41.278
     - +0.014
   * - fast_hot
     - 52.5
     - 60.103
     - 60.087
     - +0.016
   * - fast_hot
     - 70
     - 79.020
     - 79.004
     - +0.016
   * - fast_hot
     - error after trim
     - 0.197
     - 0.200
     - −0.003

.. figure:: datasheet_model.png

   Nominal reading of the model less that of the channel bench before trim, at each corner, from the clean-clone CI run of commit 9f3247f. The model is evaluated on the model bench's inputs by talus.model, and the channel bench runs on transistors. Drawn by scripts/datasheet.py.

Every figure that the model bench printed:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ``a0_0c_db``
     - 93.21
     - 93.346
     - 93.038
   * - ``a0_17p5c_db``
     - 92.433
     - 92.63
     - 92.186
   * - ``a0_35c_db``
     - 91.508
     - 91.798
     - 91.159
   * - ``a0_52p5c_db``
     - 90.382
     - 90.816
     - 89.871
   * - ``a0_70c_db``
     - 88.964
     - 89.61
     - 88.193
   * - ``beta_q1_0c``
     - 869.61
     - 490.28
     - 1611.5
   * - ``beta_q1_17p5c``
     - 762.37
     - 429.62
     - 1413.3
   * - ``beta_q1_35c``
     - 679.56
     - 382.76
     - 1260.2
   * - ``beta_q1_52p5c``
     - 614.37
     - 345.88
     - 1139.8
   * - ``beta_q1_70c``
     - 562.24
     - 316.37
     - 1043.5
   * - ``beta_q2_0c``
     - 771.98
     - 438.86
     - 1409.2
   * - ``beta_q2_17p5c``
     - 681.2
     - 387
     - 1244.4
   * - ``beta_q2_35c``
     - 611.1
     - 346.95
     - 1117
   * - ``beta_q2_52p5c``
     - 555.97
     - 315.45
     - 1016.9
   * - ``beta_q2_70c``
     - 511.96
     - 290.31
     - 936.89
   * - ``branch_current_0c_ua``
     - 2.6144
     - 2.2896
     - 2.964
   * - ``branch_current_17p5c_ua``
     - 2.7796
     - 2.4394
     - 3.1484
   * - ``branch_current_35c_ua``
     - 2.9447
     - 2.5892
     - 3.3327
   * - ``branch_current_52p5c_ua``
     - 3.1099
     - 2.7389
     - 3.5171
   * - ``branch_current_70c_ua``
     - 3.2751
     - 2.8887
     - 3.7015
   * - ``branch_ratio_0c_ppm``
     - 17344
     - 23524
     - 12816
   * - ``branch_ratio_17p5c_ppm``
     - 17439
     - 23550
     - 12912
   * - ``branch_ratio_35c_ppm``
     - 17534
     - 23576
     - 13009
   * - ``branch_ratio_52p5c_ppm``
     - 17629
     - 23601
     - 13106
   * - ``branch_ratio_70c_ppm``
     - 17724
     - 23627
     - 13202
   * - ``branch_ratio_op_0c_ppm``
     - −8.5091
     - −2.0972
     - −16.635
   * - ``branch_ratio_op_17p5c_ppm``
     - −8.5633
     - −2.2892
     - −16.621
   * - ``branch_ratio_op_35c_ppm``
     - −8.6762
     - −2.5286
     - −16.621
   * - ``branch_ratio_op_52p5c_ppm``
     - −8.8734
     - −2.8813
     - −16.503
   * - ``branch_ratio_op_70c_ppm``
     - −9.4774
     - −3.8092
     - −16.17
   * - ``c1_over_c2``
     - 1
     - 1
     - 1
   * - ``charge_0c_fc``
     - 0.31889
     - 0.14242
     - 0.39363
   * - ``charge_17p5c_fc``
     - 0.3188
     - 0.15125
     - 0.38899
   * - ``charge_35c_fc``
     - 0.31871
     - 0.16008
     - 0.38435
   * - ``charge_52p5c_fc``
     - 0.31862
     - 0.1689
     - 0.37972
   * - ``charge_70c_fc``
     - 0.31853
     - 0.17773
     - 0.37508
   * - ``core_dvbe_0c_mv``
     - 49.538
     - 49.4
     - 49.635
   * - ``core_dvbe_70c_mv``
     - 62.953
     - 62.786
     - 63.078
   * - ``core_dvbe_op_0c_mv``
     - 49.953
     - 49.962
     - 49.942
   * - ``core_dvbe_op_17p5c_mv``
     - 53.31
     - 53.319
     - 53.298
   * - ``core_dvbe_op_35c_mv``
     - 56.685
     - 56.695
     - 56.673
   * - ``core_dvbe_op_52p5c_mv``
     - 60.079
     - 60.09
     - 60.067
   * - ``core_dvbe_op_70c_mv``
     - 63.493
     - 63.503
     - 63.48
   * - ``fixture_dvbe_0c_mv``
     - 49.538
     - 49.4
     - 49.635
   * - ``fixture_dvbe_17p5c_mv``
     - 52.864
     - 52.719
     - 52.967
   * - ``fixture_dvbe_35c_mv``
     - 56.209
     - 56.056
     - 56.319
   * - ``fixture_dvbe_52p5c_mv``
     - 59.572
     - 59.412
     - 59.689
   * - ``fixture_dvbe_70c_mv``
     - 62.953
     - 62.786
     - 63.078
   * - ``joined_out_0c_uv``
     - 23.565
     - 15.082
     - 28.308
   * - ``joined_out_70c_uv``
     - 29.402
     - 22.182
     - 33.567
   * - ``model_error_c``
     - 0.023769
     - 0.14279
     - 0.016361
   * - ``model_minus_reading_0c``
     - 0.010371
     - 0.099746
     - 0.0067814
   * - ``model_minus_reading_70c``
     - 0.023769
     - 0.14279
     - 0.016361
   * - ``model_noise_c``
     - 0.087173
     - 0.08575
     - 0.088863
   * - ``model_noise_uv``
     - 15.621
     - 15.366
     - 15.924
   * - ``model_out_0c_mv``
     - 49.559
     - 49.413
     - 49.661
   * - ``model_out_17p5c_mv``
     - 52.886
     - 52.733
     - 52.994
   * - ``model_out_35c_mv``
     - 56.231
     - 56.071
     - 56.346
   * - ``model_out_52p5c_mv``
     - 59.595
     - 59.428
     - 59.716
   * - ``model_out_70c_mv``
     - 62.978
     - 62.804
     - 63.106
   * - ``model_raw_error_c``
     - 8.3059
     - 7.3354
     - 9.0203
   * - ``model_reading_0c``
     - 3.4213
     - 2.6061
     - 3.9862
   * - ``model_reading_17p5c``
     - 21.985
     - 21.131
     - 22.587
   * - ``model_reading_35c``
     - 40.654
     - 39.76
     - 41.292
   * - ``model_reading_52p5c``
     - 59.427
     - 58.495
     - 60.103
   * - ``model_reading_70c``
     - 78.306
     - 77.335
     - 79.02
   * - ``model_trim_error_c``
     - 0.19616
     - 0.19742
     - 0.197
   * - ``nf_0c``
     - 1.0186
     - 1.0186
     - 1.0186
   * - ``nf_17p5c``
     - 1.0216
     - 1.0216
     - 1.0216
   * - ``nf_35c``
     - 1.0246
     - 1.0246
     - 1.0246
   * - ``nf_52p5c``
     - 1.0276
     - 1.0276
     - 1.0276
   * - ``nf_70c``
     - 1.0306
     - 1.0306
     - 1.0306
   * - ``precharge_residue_0c_uv``
     - 13.871
     - 18.247
     - 11.552
   * - ``precharge_residue_70c_uv``
     - 5.6261
     - 0.12228
     - 9.0194
   * - ``re_0c_ohm``
     - 39.836
     - 48.08
     - 31.667
   * - ``re_17p5c_ohm``
     - 39.795
     - 47.856
     - 31.818
   * - ``re_35c_ohm``
     - 39.823
     - 47.717
     - 32.022
   * - ``re_52p5c_ohm``
     - 39.912
     - 47.654
     - 32.271
   * - ``re_70c_ohm``
     - 40.055
     - 47.657
     - 32.562
   * - ``reading_0c``
     - 3.4109
     - 2.5063
     - 3.9795
   * - ``reading_70c``
     - 78.282
     - 77.193
     - 79.004
   * - ``term_beta_0c_uv``
     - 3.4825
     - 5.7173
     - 2.1345
   * - ``term_beta_17p5c_uv``
     - 3.9932
     - 6.5426
     - 2.4554
   * - ``term_beta_35c_uv``
     - 4.4779
     - 7.3173
     - 2.7651
   * - ``term_beta_52p5c_uv``
     - 4.9223
     - 8.0162
     - 3.0553
   * - ``term_beta_70c_uv``
     - 5.3131
     - 8.6168
     - 3.3187
   * - ``term_branch_ratio_0c_uv``
     - −412.27
     - −557.47
     - −305.31
   * - ``term_branch_ratio_17p5c_uv``
     - −442.36
     - −595.57
     - −328.27
   * - ``term_branch_ratio_35c_uv``
     - −472.91
     - −633.97
     - −351.64
   * - ``term_branch_ratio_52p5c_uv``
     - −503.92
     - −672.66
     - −375.45
   * - ``term_branch_ratio_70c_uv``
     - −535.4
     - −711.64
     - −399.69
   * - ``term_capacitor_ratio_0c_uv``
     - 0
     - 0
     - 0
   * - ``term_capacitor_ratio_17p5c_uv``
     - 0
     - 0
     - 0
   * - ``term_capacitor_ratio_35c_uv``
     - 0
     - 0
     - 0
   * - ``term_capacitor_ratio_52p5c_uv``
     - 0
     - 0
     - 0
   * - ``term_capacitor_ratio_70c_uv``
     - 0
     - 0
     - 0
   * - ``term_charge_0c_uv``
     - 15.943
     - 6.474
     - 21.862
   * - ``term_charge_17p5c_uv``
     - 15.938
     - 6.8754
     - 21.604
   * - ``term_charge_35c_uv``
     - 15.934
     - 7.2767
     - 21.346
   * - ``term_charge_52p5c_uv``
     - 15.93
     - 7.678
     - 21.089
   * - ``term_charge_70c_uv``
     - 15.925
     - 8.0794
     - 20.831
   * - ``term_gain_0c_uv``
     - −2.1661
     - −2.126
     - −2.2138
   * - ``term_gain_17p5c_uv``
     - −2.5276
     - −2.4638
     - −2.606
   * - ``term_gain_35c_uv``
     - −2.9894
     - −2.8833
     - −3.1183
   * - ``term_gain_52p5c_uv``
     - −3.6068
     - −3.4216
     - −3.8333
   * - ``term_gain_70c_uv``
     - −4.4876
     - −4.1543
     - −4.9144
   * - ``term_ln8_0c_uv``
     - 48946
     - 48946
     - 48946
   * - ``term_ln8_17p5c_uv``
     - 52082
     - 52082
     - 52082
   * - ``term_ln8_35c_uv``
     - 55218
     - 55218
     - 55218
   * - ``term_ln8_52p5c_uv``
     - 58354
     - 58354
     - 58354
   * - ``term_ln8_70c_uv``
     - 61490
     - 61490
     - 61490
   * - ``term_nf_0c_uv``
     - 909.54
     - 909.78
     - 909.41
   * - ``term_nf_17p5c_uv``
     - 1123.5
     - 1123.8
     - 1123.3
   * - ``term_nf_35c_uv``
     - 1356.4
     - 1356.7
     - 1356.2
   * - ``term_nf_52p5c_uv``
     - 1608.2
     - 1608.5
     - 1608
   * - ``term_nf_70c_uv``
     - 1879
     - 1879.4
     - 1878.8
   * - ``term_offset_0c_uv``
     - 7.6234
     - 8.6083
     - 6.4473
   * - ``term_offset_17p5c_uv``
     - 8.6234
     - 9.5952
     - 7.4567
   * - ``term_offset_35c_uv``
     - 9.8593
     - 10.788
     - 8.7358
   * - ``term_offset_52p5c_uv``
     - 11.423
     - 12.252
     - 10.415
   * - ``term_offset_70c_uv``
     - 13.479
     - 14.104
     - 12.738
   * - ``term_re_0c_uv``
     - 90.903
     - 96.002
     - 81.978
   * - ``term_re_17p5c_uv``
     - 96.546
     - 101.8
     - 87.492
   * - ``term_re_35c_uv``
     - 102.35
     - 107.74
     - 93.206
   * - ``term_re_52p5c_uv``
     - 108.33
     - 113.82
     - 99.128
   * - ``term_re_70c_uv``
     - 114.49
     - 120.05
     - 105.26
   * - ``term_unit_ratio_0c_uv``
     - 0.0032612
     - 0.0044847
     - 0.0023927
   * - ``term_unit_ratio_17p5c_uv``
     - 0.003675
     - 0.0050464
     - 0.0027062
   * - ``term_unit_ratio_35c_uv``
     - 0.0041111
     - 0.0056166
     - 0.0030255
   * - ``term_unit_ratio_52p5c_uv``
     - 0.004547
     - 0.0062011
     - 0.0033573
   * - ``term_unit_ratio_70c_uv``
     - 0.0049899
     - 0.0067831
     - 0.0036959
   * - ``unit_ratio_0c``
     - 1
     - 1
     - 1
   * - ``unit_ratio_17p5c``
     - 1
     - 1
     - 1
   * - ``unit_ratio_35c``
     - 1
     - 1
     - 1
   * - ``unit_ratio_52p5c``
     - 1
     - 1
     - 1
   * - ``unit_ratio_70c``
     - 1
     - 1
     - 1
   * - ``vos_0c_uv``
     - 3.8117
     - 4.3041
     - 3.2236
   * - ``vos_17p5c_uv``
     - 4.3117
     - 4.7976
     - 3.7284
   * - ``vos_35c_uv``
     - 4.9297
     - 5.394
     - 4.3679
   * - ``vos_52p5c_uv``
     - 5.7114
     - 6.1261
     - 5.2073
   * - ``vos_70c_uv``
     - 6.7397
     - 7.0519
     - 6.3689
