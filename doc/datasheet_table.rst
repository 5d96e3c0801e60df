.. This file is written by scripts/datasheet.py from build/signoff/talus and build/signoff/filter_core; make datasheet writes it again.

.. |run| replace:: the clean-clone CI run of commit 9f3247f
.. |core_run| replace:: the clean-clone CI run of commit 9f3247f

The figures below come from the clean-clone CI run of commit 9f3247f, as `signoff run` printed them into build/signoff/talus/spec (table.md and values.csv). That run ended SIGNOFF FAIL on clock (0.605577 C (at most 0.1) at slow_cold; 3 values from 0.34839 to 0.60558, 3 outside) and pending/model (nothing fails under the pending row talus:spec:model: remove the row). Its decks hold filter_core as Magic's extraction of the drawn layout with identical parallel fingers written once (scripts/merge_fingers.py), and phase_gen and ptat_core as schematics. The status column is copied from signoff's table, which reads "on the schematic" for this configuration although its filter core is the extracted one. Min and Max are taken over the three corners, and Typ is the typical corner, or the mean of the samples at tt for the mismatch rows. The noise rows are Bode estimates checked against .noise with the switches held, since ngspice has no periodic noise analysis.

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
     - 0.19686
     - not run (tt only)
     - not run (tt only)
     - 0.19686
     - 0.19686
     - 0.19686
     - C
     - met on the schematic
   * - Error after two-point trim, 0 to 70 C, every corner
     - at most 1.5
     - 0.19686
     - 0.19097
     - 0.19967
     - 0.19097
     - 0.19686
     - 0.19967
     - C
     - met on the schematic
   * - Error after two-point trim, 0 to 70 C, every mismatch sample
     - at most 1.5
     - 0.16366 to 0.23479 (30 samples)
     - not run (tt only)
     - not run (tt only)
     - 0.16366
     - 0.19738 (mean)
     - 0.23479
     - C
     - met on the schematic
   * - Error after two-point trim, stretch
     - at most 0.75
     - 0.19686
     - 0.19097
     - 0.19967
     - 0.19097
     - 0.19686
     - 0.19967
     - C
     - met on the schematic (stretch)
   * - Error after two-point trim over mismatch, stretch
     - at most 0.75
     - 0.16366 to 0.23479 (30 samples)
     - not run (tt only)
     - not run (tt only)
     - 0.16366
     - 0.19738 (mean)
     - 0.23479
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
     - 0.29776
     - 0.41165
     - 0.2187
     - 0.2187
     - 0.29776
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
     - 15.255
     - 16.343
     - 17.106
     - 15.255
     - 15.255
     - 17.106
     - µs
     - met on the schematic
   * - Output within 0.1 C of its final value after enable, 100 kHz clock
     - at most 1000
     - 473.01
     - 471.16
     - 474.54
     - 471.16
     - 473.01
     - 474.54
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
     - 0.023769
     - 0.14279
     - 0.016361
     - 0.016361
     - 0.023769
     - 0.14279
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
     - 0.4318
     - 0.60558
     - 0.34839
     - 0.34839
     - 0.4318
     - 0.60558
     - C
     - missed on the schematic

These rows were not met in the clean-clone CI run of commit 9f3247f:

- Output noise at 70 C, Bode estimate, stretch: 0.087173 C at tt temp=70, 0.08575 C at slow_cold temp=70, 0.088863 C at fast_hot temp=70, against at most 0.05 C (missed on the schematic (stretch)). It is a stretch row and gates nothing.
- Reading shift for +-10 % of clock, 90 and 110 kHz against 100 kHz: 0.4318 C at tt, 0.60558 C at slow_cold, 0.34839 C at fast_hot, against at most 0.1 C (missed on the schematic). It is listed in signoff/pending.

The filter core's own configuration was run in the clean-clone CI run of commit 9f3247f (build/signoff/filter_core), which ended SIGNOFF PASS. Its decks hold filter_core as Magic's extraction of the drawn layout.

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

Every row of this configuration was met in the clean-clone CI run of commit 9f3247f.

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
     - 49.557
     - 49.395
     - 49.66
     - 49.395
     - 49.557
     - 49.66
     - mV
     - channel
   * - OUT − VCM at 70 C
     - 62.974
     - 62.779
     - 63.103
     - 62.779
     - 62.974
     - 63.103
     - mV
     - channel
   * - Error before trim, 0 to 70 C, largest
     - 8.2822
     - 7.1926
     - 9.0041
     - 7.1926
     - 8.2822
     - 9.0041
     - C
     - channel
   * - Nominal reading before trim at 100 kHz, corner temperature
     - 32.09
     - 2.506
     - 79.004
     - 2.506
     - 32.09
     - 79.004
     - C
     - clock
   * - Reading shift, 90 kHz against 100 kHz
     - 0.3979
     - 0.53968
     - 0.3303
     - 0.3303
     - 0.3979
     - 0.53968
     - C
     - clock
   * - Reading shift, 110 kHz against 100 kHz
     - −0.4318
     - −0.60558
     - −0.3484
     - −0.60558
     - −0.4318
     - −0.3484
     - C
     - clock
   * - Reading shift, 3.6 V against 2.7 V
     - 0.26798
     - 0.37048
     - 0.19683
     - 0.19683
     - 0.26798
     - 0.37048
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
     - 5.2212
     - 5.1112
     - 4.6565
     - 4.6565
     - 5.2212
     - 5.2212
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
     - 54.697
     - 49.395
     - 63.103
     - 49.395
     - 54.697
     - 63.103
     - mV
     - settle
   * - Non-overlap gap
     - 21.326
     - 25.859
     - 18.002
     - 18.002
     - 21.326
     - 25.859
     - ns
     - phases
   * - Early-phase lead
     - 7.4349
     - 8.9981
     - 6.3851
     - 6.3851
     - 7.4349
     - 8.9981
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
