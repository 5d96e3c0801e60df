.. This file is written by scripts/datasheet.py from build/signoff/talus and build/signoff/filter_core; make datasheet writes it again.

.. |run| replace:: the clean-clone CI run of commit 1320081
.. |core_run| replace:: the clean-clone CI run of commit 1320081

The figures below come from the clean-clone CI run of commit 1320081, as `signoff run` printed them into build/signoff/talus/spec (table.md and values.csv). That run ended SIGNOFF OPEN. Its decks hold filter_core as Magic's extraction of the drawn layout, and phase_gen and ptat_core as schematics. The status column is copied from signoff's table, which reads "on the schematic" for this configuration although its filter core is the extracted one. Min and Max are taken over the three corners, and Typ is the typical corner, or the mean of the samples at tt for the mismatch rows. The noise rows are Bode estimates checked against .noise with the switches held, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Passives and HBT
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 2.7 V
     - 0 C
     - res wcs, cap wcs, hbt wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 70 C
     - res bcs, cap bcs, hbt bcs

The channel bench sets its own five temperatures at every corner, and the noise bench runs at 70 C at every corner, because its rows fix that temperature.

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
     - 0.19655
     - not run (tt only)
     - not run (tt only)
     - 0.19655
     - 0.19655
     - 0.19655
     - C
     - met on the schematic
   * - Error after two-point trim, 0 to 70 C, every corner
     - at most 1.5
     - 0.19655
     - 0.19096
     - 0.19955
     - 0.19096
     - 0.19655
     - 0.19955
     - C
     - met on the schematic
   * - Error after two-point trim, 0 to 70 C, every mismatch sample
     - at most 1.5
     - 0.17668 to 0.25813 (30 samples)
     - not run (tt only)
     - not run (tt only)
     - 0.17668
     - 0.20326 (mean)
     - 0.25813
     - C
     - met on the schematic
   * - Error after two-point trim, stretch
     - at most 0.75
     - 0.19655
     - 0.19096
     - 0.19955
     - 0.19096
     - 0.19655
     - 0.19955
     - C
     - met on the schematic (stretch)
   * - Error after two-point trim over mismatch, stretch
     - at most 0.75
     - 0.17668 to 0.25813 (30 samples)
     - not run (tt only)
     - not run (tt only)
     - 0.17668
     - 0.20326 (mean)
     - 0.25813
     - C
     - met on the schematic (stretch)
   * - Output noise at 70 C, Bode estimate
     - at most 0.1
     - 0.087173
     - 0.08575
     - 0.088863
     - 0.08575
     - 0.087173
     - 0.088863
     - C
     - met on the schematic
   * - Output noise at 70 C, Bode estimate, stretch
     - at most 0.05
     - 0.087173
     - 0.08575
     - 0.088863
     - 0.08575
     - 0.087173
     - 0.088863
     - C
     - missed on the schematic (stretch)
   * - Phase 1 .noise against the Bode value
     - at most 20
     - 1.3275
     - 1.8088
     - 1.0974
     - 1.0974
     - 1.3275
     - 1.8088
     - %
     - met on the schematic
   * - Phase 2 .noise against the Bode value
     - at most 20
     - 1.4874
     - 1.9163
     - 1.2105
     - 1.2105
     - 1.4874
     - 1.9163
     - %
     - met on the schematic
   * - Supply sensitivity, 2.7 to 3.6 V
     - at most 0.5
     - 0.29764
     - 0.41165
     - 0.21854
     - 0.21854
     - 0.29764
     - 0.41165
     - C/V
     - met on the schematic
   * - Supply current at 3.3 V and 27 C
     - at most 35
     - 24.783
     - not run (tt only)
     - not run (tt only)
     - 24.783
     - 24.783
     - 24.783
     - µA
     - met on the schematic
   * - PTAT core start-up from enable
     - at most 1000
     - 15.254
     - 16.342
     - 17.105
     - 15.254
     - 15.254
     - 17.105
     - µs
     - met on the schematic
   * - Output within 0.1 C of its final value after enable, 100 kHz clock
     - at most 1000
     - 475.06
     - 471.22
     - 480.44
     - 471.22
     - 475.06
     - 480.44
     - µs
     - met on the schematic
   * - OTA phase margin in the transfer phase with its real load
     - at least 60
     - 92.785
     - 93.556
     - 92.179
     - 92.179
     - 92.785
     - 93.556
     - deg
     - met on the schematic
   * - Model against transistors on output temperature
     - at most 0.5
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - C
     - not measured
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
     - 0.43221
     - 0.60616
     - 0.34861
     - 0.34861
     - 0.43221
     - 0.60616
     - C
     - missed on the schematic

These rows were not met in the clean-clone CI run of commit 1320081:

- Output noise at 70 C, Bode estimate, stretch: 0.087173 C at tt temp=70, 0.08575 C at slow_cold temp=70, 0.088863 C at fast_hot temp=70, against at most 0.05 C (missed on the schematic (stretch)). It is a stretch row and gates nothing.
- Model against transistors on output temperature: no value (not measured). It is listed in signoff/pending.
- Reading shift for +-10 % of clock, 90 and 110 kHz against 100 kHz: 0.43221 C at tt, 0.60616 C at slow_cold, 0.34861 C at fast_hot, against at most 0.1 C (missed on the schematic). It is listed in signoff/pending.

The filter core's own configuration was run in the clean-clone CI run of commit 1320081 (build/signoff/filter_core), which ended SIGNOFF PASS. Its decks hold filter_core as Magic's extraction of the drawn layout.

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
     - 92.785
     - 93.556
     - 92.179
     - 92.179
     - 92.785
     - 93.556
     - deg
     - met

Every row of this configuration was met in the clean-clone CI run of commit 1320081.

Further figures printed by the benches of the same runs follow. They have no row of their own. The clock bench reads the settled output at 90, 100 and 110 kHz from a precharge at the corner's temperature and supply, and the loop figures come from the filter core's configuration.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 8 8 6 8

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Min
     - Typ
     - Max
     - Unit
     - Bench
   * - OUT − VCM at 0 C
     - 49.559
     - 49.397
     - 49.661
     - 49.397
     - 49.559
     - 49.661
     - mV
     - channel
   * - OUT − VCM at 70 C
     - 62.975
     - 62.78
     - 63.105
     - 62.78
     - 62.975
     - 63.105
     - mV
     - channel
   * - Error before trim, 0 to 70 C, largest
     - 8.2891
     - 7.1988
     - 9.0114
     - 7.1988
     - 8.2891
     - 9.0114
     - C
     - channel
   * - Nominal reading before trim at 100 kHz, corner temperature
     - 32.097
     - 2.5122
     - 79.012
     - 2.5122
     - 32.097
     - 79.012
     - C
     - clock
   * - Reading shift, 90 kHz against 100 kHz
     - 0.3987
     - 0.54037
     - 0.3321
     - 0.3321
     - 0.3987
     - 0.54037
     - C
     - clock
   * - Reading shift, 110 kHz against 100 kHz
     - −0.4322
     - −0.60616
     - −0.3486
     - −0.60616
     - −0.4322
     - −0.3486
     - C
     - clock
   * - Reading shift, 3.6 V against 2.7 V
     - 0.26788
     - 0.37049
     - 0.19668
     - 0.19668
     - 0.26788
     - 0.37049
     - C
     - supply
   * - Output noise at 70 C, Bode estimate
     - 15.621
     - 15.366
     - 15.924
     - 15.366
     - 15.621
     - 15.924
     - µV rms
     - noise
   * - Sampled part, Bode estimate
     - 8.9563
     - 8.6555
     - 9.3348
     - 8.6555
     - 8.9563
     - 9.3348
     - µV rms
     - noise
   * - Direct part, Bode estimate
     - 12.798
     - 12.696
     - 12.9
     - 12.696
     - 12.798
     - 12.9
     - µV rms
     - noise
   * - Flicker at OUT, 0.1 Hz to the filter band, .noise
     - 5.2213
     - 5.1112
     - 4.6565
     - 4.6565
     - 5.2213
     - 5.2213
     - µV rms
     - noise
   * - OTA Gm at 70 C
     - 174.39
     - 153.16
     - 196.76
     - 153.16
     - 174.39
     - 196.76
     - µS
     - noise
   * - OTA noise factor γ at 70 C
     - 2.0333
     - 2.0643
     - 2.0049
     - 2.0049
     - 2.0333
     - 2.0643
     - —
     - noise
   * - Least switch Gon over h·Gm at 70 C
     - 5.709
     - 4.4941
     - 5.9363
     - 4.4941
     - 5.709
     - 5.9363
     - —
     - noise
   * - ΔVBE after start-up, CLK held
     - 55.14
     - 49.962
     - 63.48
     - 49.962
     - 55.14
     - 63.48
     - mV
     - core
   * - PTAT core current
     - 7.4778
     - 6.0142
     - 9.5596
     - 6.0142
     - 7.4778
     - 9.5596
     - µA
     - core
   * - IBIAS to the OTA
     - 1.4857
     - 1.1978
     - 1.9009
     - 1.1978
     - 1.4857
     - 1.9009
     - µA
     - core
   * - Settled OUT − VCM after EN
     - 54.698
     - 49.397
     - 63.105
     - 49.397
     - 54.698
     - 63.105
     - mV
     - settle
   * - Non-overlap gap
     - 21.326
     - 25.859
     - 18.003
     - 18.003
     - 21.326
     - 25.859
     - ns
     - phases
   * - Early-phase lead
     - 7.4349
     - 8.9979
     - 6.3851
     - 6.3851
     - 7.4349
     - 8.9979
     - ns
     - phases
   * - Loop gain at 10 Hz, transfer phase
     - 85.264
     - 85.087
     - 82.99
     - 82.99
     - 85.264
     - 85.264
     - dB
     - loop
   * - Unity-gain frequency, transfer phase
     - 240.62
     - 212.71
     - 267.12
     - 212.71
     - 240.62
     - 267.12
     - kHz
     - loop
   * - Phase margin, hold phase
     - 87.912
     - 87.897
     - 87.917
     - 87.897
     - 87.912
     - 87.917
     - deg
     - loop
   * - Unity-gain frequency, hold phase
     - 324.53
     - 291.8
     - 354.12
     - 291.8
     - 324.53
     - 354.12
     - kHz
     - loop
