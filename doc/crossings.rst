Corner crossings
================

The corners of CI pair the slow process with cold and low supply and the fast process with hot and high supply, with the resistor, capacitor and HBT corners following the process. The specification's ranges also allow the other pairings, so each block's shortest bench was run once, outside CI, at the crossings below, together with one 20-cycle channel transient at the crossing's own temperature. The CI corner slow_cold was run the same way for comparison.

The crossings were run as `signoff sim CONFIG core loop phases noise channel_point --corner CROSSING -j 2` from a clean checkout of commit 40520cd after `make gds`. CONFIG is a configuration outside signoff/ that holds the cells, the [spice] options and the benches of signoff/talus.toml, the specification's rows for the figures judged here, and the crossings as its corners. The filter core is simulated from its netlist extracted by Magic from build/gds/filter_core.gds, and the PTAT core and the phase generator from their schematics. The noise bench runs at 70 C at every crossing, because its rows fix that temperature. The channel transient uses the channel_point bench, which prints the settled output, its nominal reading and the precharge residue at the crossing's temperature.

Crossings
---------

Where a crossing pairs the passives against the transistors, the temperature and supply follow the process (0 C and 2.7 V for ss, 70 C and 3.6 V for ff).

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - res, cap, hbt
   * - ss_cold_high
     - ss
     - 3.6 V
     - 0 C
     - wcs
   * - ff_hot_low
     - ff
     - 2.7 V
     - 70 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 2.7 V
     - 0 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 3.6 V
     - 70 C
     - wcs
   * - slow_cold (CI corner)
     - ss
     - 2.7 V
     - 0 C
     - wcs

Results
-------

Each figure below was printed by `signoff sim` of the named bench at the named crossing, with the extracted filter core and the schematic PTAT core and phase generator. Wall time for the five benches of one crossing was 215 to 263 s at two cores, on a machine shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 36 10 14

   * - Block
     - Bench
     - Crossing
     - Figure
     - Limit
     - Met or not
   * - ptat_core
     - core
     - ss_cold_high
     - startup_us = 7.57 us
     - ≤ 1000 us
     - met
   * - ptat_core
     - core
     - ff_hot_low
     - startup_us = 21.0 us
     - ≤ 1000 us
     - met
   * - ptat_core
     - core
     - ss_passives_bcs
     - no value, the run is void (a branch ratio run fails, see below)
     - ≤ 1000 us
     - not met (not measured)
   * - ptat_core
     - core
     - ff_passives_wcs
     - startup_us = 17.3 us
     - ≤ 1000 us
     - met
   * - ptat_core
     - core
     - slow_cold
     - startup_us = 16.4 us
     - ≤ 1000 us
     - met
   * - filter_core
     - loop
     - ss_cold_high
     - pm_deg = 93.3 deg (ugf 222 kHz, gain 85.3 dB, OUT − VCM at the operating point 4.5 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - ff_hot_low
     - pm_deg = 92.4 deg (ugf 260 kHz, gain 83.3 dB, 5.9 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - ss_passives_bcs
     - pm_deg = 92.4 deg (ugf 262 kHz, gain 86.1 dB, 5.1 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - ff_passives_wcs
     - pm_deg = 93.3 deg (ugf 217 kHz, gain 83.7 dB, 4.4 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - slow_cold
     - pm_deg = 93.6 deg (ugf 213 kHz, gain 85.1 dB, 4.3 µV)
     - ≥ 60 deg
     - met
   * - phase_gen
     - phases
     - ss_cold_high
     - violations = 0 (gap 24.6 ns, lead 8.43 ns)
     - 0
     - met
   * - phase_gen
     - phases
     - ff_hot_low
     - violations = 0 (gap 19.0 ns, lead 6.89 ns)
     - 0
     - met
   * - phase_gen
     - phases
     - ss_passives_bcs
     - violations = 0 (gap 18.5 ns, lead 6.68 ns)
     - 0
     - met
   * - phase_gen
     - phases
     - ff_passives_wcs
     - violations = 0 (gap 25.4 ns, lead 8.70 ns)
     - 0
     - met
   * - phase_gen
     - phases
     - slow_cold
     - violations = 0 (gap 25.9 ns, lead 9.00 ns)
     - 0
     - met
   * - filter_core, ptat_core
     - noise
     - ss_cold_high at 70 C
     - noise_c_rms = 0.0864 C, Bode error 1.55 % (P1) and 1.54 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - ff_hot_low at 70 C
     - noise_c_rms = 0.0879 C, Bode error 1.46 % (P1) and 1.59 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - ss_passives_bcs at 70 C
     - noise_c_rms = 0.0894 C, Bode error 1.45 % (P1) and 1.57 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - ff_passives_wcs at 70 C
     - noise_c_rms = 0.0850 C, Bode error 1.38 % (P1) and 1.56 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - slow_cold at 70 C
     - noise_c_rms = 0.0857 C, Bode error 1.81 % (P1) and 1.92 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - channel
     - channel_point
     - ss_cold_high at 0 C
     - out_mv = 49.463 mV, reading 2.88 C, residue 17.5 µV
     - no row
     - worked
   * - channel
     - channel_point
     - ff_hot_low at 70 C
     - out_mv = 63.069 mV, reading 78.81 C, residue 9.7 µV
     - no row
     - worked
   * - channel
     - channel_point
     - ss_passives_bcs at 0 C
     - out_mv = 49.628 mV, reading 3.80 C, residue 10.4 µV
     - no row
     - worked
   * - channel
     - channel_point
     - ff_passives_wcs at 70 C
     - out_mv = 62.820 mV, reading 77.42 C, residue 0.16 µV
     - no row
     - worked
   * - channel
     - channel_point
     - slow_cold at 0 C
     - out_mv = 49.396 mV, reading 2.51 C, residue 18.2 µV
     - no row
     - worked

The noise_stretch row (0.05 C) is missed at every crossing run here, with 0.085 to 0.089 C. The phase-generator budgets of 10 ns non-overlap and 3 ns early lead hold at every crossing, and so do the OTA budgets of 80 dB DC gain and a unity-gain frequency of 0.2 to 0.4 MHz.

Channel readings
----------------

The channel transient has no row of its own. As a check of the run, its reading is compared with the typical corner at the same temperature (`signoff sim` of channel_point at tt with `--at temp=0,70`), which read 49.559 mV (3.42 C) at 0 C and 62.975 mV (78.29 C) at 70 C. The readings at the crossings lie within 0.91 C of those values before trim, and the high reading is the NF = 1.018 of the npn13G2 card. The precharge residue is the distance of the last P1 sample from the extrapolated value, at most 18.2 µV (0.10 C at the last sample, which the extrapolation removes) against 13.9 µV at tt and 0 C, so every transient settled from its precharge as expected.

PTAT core bench at ss_passives_bcs
----------------------------------

The core bench is not measured at ss_passives_bcs, so the core_startup row is listed here as unmet. The start-up transient itself runs: talus.core_post, run on the waveform that this run wrote, reads a start-up of 16.4 µs and a settled ΔVBE of 49.94 mV. The run is voided by the branch ratio runs that follow it. At 3.6 V the operating point is not found, its transient fallback stops with a time step too small at xcore.xq1, and the figures that read it are undefined.

The ratio runs take each operating point as the first point of a 2 ns transient with the filter held in P2 by .ic. Newton's method, gmin stepping and source stepping fail at every crossing except ff_passives_wcs at 3.6 V, so the ratio is read from ngspice's transient fallback, which lands in one of two states.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VDD
     - Printed ratio
     - ΔVBE in the fallback
     - ΔVBE settled (start-up run)
     - State
   * - ss_cold_high, slow_cold
     - 3.6 V
     - 1.2065
     - 45.46 mV
     - 49.97 mV
     - RST low, core not settled
   * - ss_cold_high, slow_cold
     - 2.7 V
     - 1.6159
     - 38.43 mV
     - 49.96 mV
     - RST low, core not settled
   * - ff_hot_low, fast_hot
     - 2.7 V
     - 1.6786
     - 47.63 mV
     - 63.48 mV
     - RST low, core not settled
   * - ff_hot_low, fast_hot
     - 3.6 V
     - 1.3742
     - 53.75 mV
     - 63.48 mV
     - RST low, core not settled
   * - ff_passives_wcs
     - 3.6 V
     - 0.99998
     - 63.51 mV
     - 63.51 mV
     - operating point found
   * - ff_passives_wcs
     - 2.7 V
     - dead flag
     - −67.18 mV
     - 63.51 mV
     - RST and P2 high, VCM source 15.5 µA
   * - ss_passives_bcs
     - 2.7 V
     - dead flag
     - −18.79 mV
     - 49.94 mV
     - RST and P2 high, VCM source 9.5 µA
   * - ss_passives_bcs
     - 3.6 V
     - none
     - none
     - 49.94 mV
     - fallback fails, run void

The fast_hot lines come from `signoff sim signoff/talus.toml core --corner fast_hot`, which meets the core_startup row at 17.1 µs and prints the same fallback ratios as ff_hot_low.

In the first state the core has not settled, and ΔVBE = n·(kT/q)·ln(8/ratio) accounts for the low ΔVBE. A copy of the bench whose ratio runs read the last point of a 300 µs transient from the same fallback state gives, at slow_cold, ratios of 1 − 18.6 ppm at 2.7 V and 1 − 32.5 ppm at 3.6 V with ΔVBE at 49.96 mV, a supply coefficient of −15 ppm/V. Where the operating point is found (ff_passives_wcs at 3.6 V) the ratio is 1 − 18 ppm and ΔVBE equals the settled value of the start-up run. The first state therefore comes from the operating-point method of the bench alone.

In the second state RST is at VDD together with P2, although the bench's .ic asks for RST low. The reset switch on the bottom plate of C1 (xsr4) and S2 then connect the VCM source to VBE2, which carries 15.5 µA into the Q2 array at ff_passives_wcs while the core itself draws 0.39 µA. The same copy of the bench shows that the core does not leave this state in 300 µs (Q1 at 7.2 nA and ΔVBE at −171 mV at ff_passives_wcs, Q1 at 51 nA at ss_passives_bcs).

This second state is a DC state of the phase generator with CLK held low. A copy of the start-up run with EN tied to the supply ramp and CLK held low reaches it at tt, ss_passives_bcs and ff_passives_wcs. P2 and RST rise with the supply and stay high, and ΔVBE stays at −108 mV at tt (core current 0.15 µA) for the whole 1.2 ms. With the clock running from 2 µs, the first CLK edge takes RST low and ΔVBE is within 0.4 % of its final value (54.77 mV at tt, 49.68 mV at ss_passives_bcs) 22 µs after the supply ramp. From EN, as the core bench drives it, the core starts within 22 µs at every crossing.

The branch ratio figures of the core bench (ratio_tt and ratio_ppm_per_v) are therefore not a measurement at any corner run here, apart from ratio_tt at ff_passives_wcs, and they gate no row. The same bench is void at the typical corner (3.3 V, 27 C), where the fallback fails at all three supplies, so the core_startup row is not measured at tt either (`signoff sim signoff/talus.toml core --corner tt`). talus.core_post on that run's waveform reads a start-up of 15.3 µs. More Newton iterations (itl1 = 2000) on a copy of the bench do not change the result at tt.

Not run
-------

Only the shortest bench of each block, the noise bench and channel_point were run. The channel, supply, idd, settle and mismatch benches were not run at any crossing, so the error, supply and settling rows are not judged at the crossings. The model row has no bench yet. Every crossing was run once, on the extracted filter core only. Only the core bench ramps the supply, and it holds EN low for the first 10 µs, so no bench of the project covers a power-up with EN already high. The state described above is recorded here and is judged by no row.
