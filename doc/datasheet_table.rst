.. This file is written by scripts/datasheet.py from build/signoff/talus and build/signoff/filter_core; make datasheet writes it again.

.. |run| replace:: the timed clean-clone .ci/run of commit dc62270
.. |core_run| replace:: the timed clean-clone .ci/run of commit dc62270

The figures below come from the timed clean-clone .ci/run of commit dc62270, as `signoff run` printed them into build/signoff/talus/spec (table.md and values.csv). That run ended SIGNOFF PASS. Its decks hold comparator (schematic), conv_bias (schematic), conv_network (schematic), conv_ota (schematic), filter_core (extracted by the project), level_down (schematic), level_up (schematic), phase_gen (schematic), ptat_core (extracted by the project), vddd_detect (schematic). The corners are tt (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, 0 C, res wcs, cap wcs, hbt wcs), fast_hot (ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs). Min and Max are taken over the three corners, and Typ is the typical corner, or the mean of the samples at tt for the mismatch rows. The channel bench sets its own five temperatures at every corner, and the noise bench runs at 70 C at every corner, because its rows fix that temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 7 7 7 5 14

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Min
     - Typ
     - Max
     - Unit
     - Status
   * - Error after two-point trim, 0 to 70 C, typical corner
     - at most 1.5
     - 0.20197
     - not run
     - not run
     - 0.20197
     - 0.20197
     - 0.20197
     - C
     - met on the schematic
   * - Error after two-point trim, 0 to 70 C, every corner
     - at most 1.5
     - 0.20197
     - 0.19794
     - 0.20428
     - 0.19794
     - 0.20197
     - 0.20428
     - C
     - met on the schematic
   * - Error after two-point trim, 0 to 70 C, every mismatch sample
     - at most 1.5
     - 0.15093 to 0.22951 (30 samples)
     - not run
     - not run
     - 0.15093
     - 0.19138 (mean)
     - 0.22951
     - C
     - met
   * - Error after two-point trim, stretch
     - at most 0.75
     - 0.20197
     - 0.19794
     - 0.20428
     - 0.19794
     - 0.20197
     - 0.20428
     - C
     - met on the schematic (stretch)
   * - Error after two-point trim over mismatch, stretch
     - at most 0.75
     - 0.15093 to 0.22951 (30 samples)
     - not run
     - not run
     - 0.15093
     - 0.19138 (mean)
     - 0.22951
     - C
     - met (stretch)
   * - Output noise at 70 C, Bode estimate
     - at most 0.1
     - 0.089535
     - 0.088209
     - 0.091109
     - 0.088209
     - 0.089535
     - 0.091109
     - C
     - met
   * - Output noise at 70 C, Bode estimate, stretch
     - at most 0.05
     - 0.089535
     - 0.088209
     - 0.091109
     - 0.088209
     - 0.089535
     - 0.091109
     - C
     - missed (stretch)
   * - Phase 1 .noise against the Bode value
     - at most 20
     - 4.7648
     - 6.8954
     - 2.5316
     - 2.5316
     - 4.7648
     - 6.8954
     - %
     - met
   * - Phase 2 .noise against the Bode value
     - at most 20
     - 4.0601
     - 3.8258
     - 4.2427
     - 3.8258
     - 4.0601
     - 4.2427
     - %
     - met
   * - Supply sensitivity, 2.7 to 3.6 V
     - at most 0.5
     - 0.16192
     - 0.20206
     - 0.13598
     - 0.13598
     - 0.16192
     - 0.20206
     - C/V
     - met on the schematic
   * - Supply current at 3.3 V and 27 C
     - at most 35
     - 33.107
     - not run
     - not run
     - 33.107
     - 33.107
     - 33.107
     - µA
     - met on the schematic
   * - PTAT core start-up from enable
     - at most 1000
     - 8.7802
     - 11.133
     - 8.8203
     - 8.7802
     - 8.7802
     - 11.133
     - µs
     - met on the schematic
   * - Output within 0.1 C of its final value after enable, 100 kHz clock
     - at most 1000
     - 454.66
     - 484.25
     - 453.81
     - 453.81
     - 454.66
     - 484.25
     - µs
     - met on the schematic
   * - OTA phase margin in the transfer phase with its real load
     - at least 60
     - 90.703
     - 91.156
     - 90.421
     - 90.421
     - 90.703
     - 91.156
     - deg
     - met
   * - Model against transistors on output temperature
     - at most 0.5
     - 0.050498
     - 0.0015422
     - 0.05995
     - 0.0015422
     - 0.050498
     - 0.05995
     - C
     - met on the schematic
   * - Phase generator sequence check: overlaps, early-phase order, reset and first phase
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - —
     - met on the schematic
   * - Reading shift for +-10 % of clock, 90 and 110 kHz against 100 kHz
     - at most 0.1
     - 0.017382
     - 0.066502
     - 0.007775
     - 0.007775
     - 0.017382
     - 0.066502
     - C
     - met on the schematic
   * - Converter code against the ideal loop on the same inputs, n = 32, the channel's reading at 0 C
     - at most 1
     - 0
     - not run
     - not run
     - 0
     - 0
     - 0
     - steps
     - met on the schematic
   * - Converter code against the ideal loop, n = 32, the channel's reading at 0 C
     - at most 1
     - not run
     - 0
     - not run
     - 0
     - not run
     - 0
     - steps
     - met on the schematic
   * - Converter code against the ideal loop, n = 32, the channel's reading at 70 C
     - at most 1
     - not run
     - not run
     - 0
     - 0
     - not run
     - 0
     - steps
     - met on the schematic
   * - Largest integrator state about VCM during a conversion, both integrators, the reading at 0 C
     - at most 0.5
     - 0.16356
     - not run
     - not run
     - 0.16356
     - 0.16356
     - 0.16356
     - V
     - met on the schematic
   * - Largest integrator state about VCM during a conversion, the reading at 0 C
     - at most 0.5
     - not run
     - 0.16302
     - not run
     - 0.16302
     - not run
     - 0.16302
     - V
     - met on the schematic
   * - Largest integrator state about VCM during a conversion, the reading at 70 C
     - at most 0.5
     - not run
     - not run
     - 0.24761
     - 0.24761
     - not run
     - 0.24761
     - V
     - met on the schematic
   * - Channel and converter: code against the ideal loop on the output and VBE1 that the run sampled
     - at most 1
     - 1
     - not run
     - not run
     - 1
     - 1
     - 1
     - steps
     - met on the schematic
   * - Logic bench against the ideal loop's bitstreams and codes
     - at most 0
     - 0
     - not run
     - not run
     - 0
     - 0
     - 0
     - —
     - met
   * - Logic reset test: outputs that are X or Z after reset
     - at most 0
     - 0
     - not run
     - not run
     - 0
     - 0
     - 0
     - —
     - met

These rows were not met in the timed clean-clone .ci/run of commit dc62270:

- Output noise at 70 C, Bode estimate, stretch: 0.089535 C at tt temp=70, 0.088209 C at slow_cold temp=70, 0.091109 C at fast_hot temp=70, against at most 0.05 C (missed (stretch)). It is a stretch row and gates nothing.

The filter core's own configuration was run in the timed clean-clone .ci/run of commit dc62270 (build/signoff/filter_core), which ended SIGNOFF PASS. Its decks hold filter_core (extracted by Magic).

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 7 7 7 5 14

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Min
     - Typ
     - Max
     - Unit
     - Status
   * - OTA phase margin in the transfer phase with its real load, extracted
     - at least 60
     - 90.696
     - 91.15
     - 90.415
     - 90.415
     - 90.696
     - 91.15
     - deg
     - met

Every row of this configuration was met in the timed clean-clone .ci/run of commit dc62270.

Further figures printed by the benches of the same runs follow, each by its bench and its name, which ends in its unit. They have no row of their own. The clock bench reads the settled output at 90, 100 and 110 kHz from a precharge at the corner's temperature and supply, and the loop figures come from the filter core's configuration.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 10

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Min
     - Typ
     - Max
   * - ``channel.out_0c_mv``
     - 50.052
     - 50.052
     - 50.034
     - 50.034
     - 50.052
     - 50.052
   * - ``channel.out_70c_mv``
     - 63.615
     - 63.618
     - 63.594
     - 63.594
     - 63.615
     - 63.618
   * - ``channel.raw_error_c``
     - 11.859
     - 11.879
     - 11.743
     - 11.743
     - 11.859
     - 11.879
   * - ``clock.reading_90khz_c``
     - 35.159
     - 6.2026
     - 81.736
     - 6.2026
     - 35.159
     - 81.736
   * - ``clock.reading_100khz_c``
     - 35.157
     - 6.1708
     - 81.743
     - 6.1708
     - 35.157
     - 81.743
   * - ``clock.reading_110khz_c``
     - 35.14
     - 6.1043
     - 81.745
     - 6.1043
     - 35.14
     - 81.745
   * - ``supply.shift_c``
     - 0.14572
     - 0.18185
     - 0.12238
     - 0.12238
     - 0.14572
     - 0.18185
   * - ``noise.noise_uv_est``
     - 16.044
     - 15.806
     - 16.326
     - 15.806
     - 16.044
     - 16.326
   * - ``noise.sampled_uv_est``
     - 9.6662
     - 9.4052
     - 9.9985
     - 9.4052
     - 9.6662
     - 9.9985
   * - ``noise.direct_uv_est``
     - 12.805
     - 12.704
     - 12.906
     - 12.704
     - 12.805
     - 12.906
   * - ``noise.flicker_out_uv``
     - 5.1503
     - 5.1114
     - 4.6573
     - 4.6573
     - 5.1503
     - 5.1503
   * - ``noise.gm_us``
     - 173.39
     - 152.54
     - 195.15
     - 152.54
     - 173.39
     - 195.15
   * - ``noise.gamma``
     - 2.0375
     - 2.0685
     - 2.0093
     - 2.0093
     - 2.0375
     - 2.0685
   * - ``noise.gon_over_hgm``
     - 5.6917
     - 4.5122
     - 5.9456
     - 4.5122
     - 5.6917
     - 5.9456
   * - ``core.dvbe_mv``
     - 55.241
     - 50.061
     - 63.586
     - 50.061
     - 55.241
     - 63.586
   * - ``core.idd_core_ua``
     - 13.339
     - 10.748
     - 17.039
     - 10.748
     - 13.339
     - 17.039
   * - ``core.ibias_ua``
     - 1.4737
     - 1.189
     - 1.8838
     - 1.189
     - 1.4737
     - 1.8838
   * - ``settle.final_mv``
     - 55.259
     - 50.052
     - 63.594
     - 50.052
     - 55.259
     - 63.594
   * - ``phases.gap_ns``
     - 21.322
     - 25.855
     - 17.999
     - 17.999
     - 21.322
     - 25.855
   * - ``phases.lead_ns``
     - 7.4373
     - 9.0066
     - 6.3856
     - 6.3856
     - 7.4373
     - 9.0066
   * - ``loop.gain_db``
     - 85.257
     - 85.084
     - 83.029
     - 83.029
     - 85.257
     - 85.257
   * - ``loop.ugf_hz``
     - 2.361e+05
     - 2.0825e+05
     - 2.625e+05
     - 2.0825e+05
     - 2.361e+05
     - 2.625e+05
   * - ``loop.pm_hold_deg``
     - 87.913
     - 87.897
     - 87.919
     - 87.897
     - 87.913
     - 87.919
   * - ``loop.ugf_hold_hz``
     - 3.238e+05
     - 2.9165e+05
     - 3.5277e+05
     - 2.9165e+05
     - 3.238e+05
     - 3.5277e+05
