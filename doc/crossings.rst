Corner crossings
================

The corners of CI pair the slow process with cold and low supply and the fast process with hot and high supply, with the resistor, capacitor and HBT corners following the process. The specification's ranges also allow the other pairings, so each block's shortest bench was run once, outside CI, at the crossings below, together with one 20-cycle channel transient at the crossing's own temperature. The CI corner slow_cold was run the same way for comparison.

The crossings are run by `make crossings`, which writes build/crossings/crossings.toml from signoff/talus.toml with the crossings as its corners (scripts/crossings_config.py) and runs `signoff sim` of core, loop, phases, noise and channel_point there. The configuration holds the cells, the [spice] options and the benches of signoff/talus.toml and every row of the specification that is not held at tt alone. Both analog cores are simulated from their merged extractions (make extract) and the phase generator from its schematic. The noise bench runs at 70 C at every crossing, because its rows fix that temperature. The channel transient uses the channel_point bench, which prints the settled output, its nominal reading and the precharge residue at the crossing's temperature. The figures below are from the tree of commit b74b372, each crossing run as `signoff sim build/crossings/crossings.toml core loop phases noise channel_point --corner CROSSING -j 1`, the five side by side on an 8-core machine.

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

Each figure below was printed by `signoff sim` of the named bench at the named crossing. Wall time for the five benches of one crossing was 181 to 204 s on one core each, five crossings side by side.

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
     - startup_us = 6.76 us (ratio 0.99999, −11.3 ppm/V, ΔVBE 50.07 mV)
     - ≤ 1000 us
     - met
   * - ptat_core
     - core
     - ff_hot_low
     - startup_us = 12.5 us (ratio 1.00000, −13.1 ppm/V, ΔVBE 63.58 mV)
     - ≤ 1000 us
     - met
   * - ptat_core
     - core
     - ss_passives_bcs
     - startup_us = 11.2 us (ratio 1.00000, −11.2 ppm/V, ΔVBE 50.02 mV)
     - ≤ 1000 us
     - met
   * - ptat_core
     - core
     - ff_passives_wcs
     - startup_us = 8.93 us (ratio 0.99998, −14.9 ppm/V, ΔVBE 63.64 mV)
     - ≤ 1000 us
     - met
   * - ptat_core
     - core
     - slow_cold
     - startup_us = 11.1 us (ratio 1.00000, −11.3 ppm/V, ΔVBE 50.06 mV)
     - ≤ 1000 us
     - met
   * - filter_core
     - loop
     - ss_cold_high
     - pm_deg = 90.9 deg (ugf 216 kHz, gain 85.3 dB, OUT − VCM at the operating point 4.5 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - ff_hot_low
     - pm_deg = 90.7 deg (ugf 254 kHz, gain 83.4 dB, 5.8 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - ss_passives_bcs
     - pm_deg = 90.6 deg (ugf 255 kHz, gain 86.1 dB, 5.0 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - ff_passives_wcs
     - pm_deg = 91.0 deg (ugf 212 kHz, gain 83.7 dB, 4.4 µV)
     - ≥ 60 deg
     - met
   * - filter_core
     - loop
     - slow_cold
     - pm_deg = 91.2 deg (ugf 207 kHz, gain 85.0 dB, 4.3 µV)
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
     - violations = 0 (gap 18.5 ns, lead 6.69 ns)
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
     - noise = 0.0888 C, Bode error 6.65 % (P1) and 3.75 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - ff_hot_low at 70 C
     - noise = 0.0902 C, Bode error 2.81 % (P1) and 4.57 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - ss_passives_bcs at 70 C
     - noise = 0.0917 C, Bode error 3.37 % (P1) and 4.08 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - ff_passives_wcs at 70 C
     - noise = 0.0874 C, Bode error 6.13 % (P1) and 4.20 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - filter_core, ptat_core
     - noise
     - slow_cold at 70 C
     - noise = 0.0882 C, Bode error 6.90 % (P1) and 3.83 % (P2)
     - ≤ 0.1 C, ≤ 20 %
     - met
   * - channel
     - channel_point
     - ss_cold_high at 0 C
     - out_mv = 50.085 mV, reading 6.35 C, residue 4.0 µV
     - no row
     - worked
   * - channel
     - channel_point
     - ff_hot_low at 70 C
     - out_mv = 63.572 mV, reading 81.62 C, residue 27.2 µV
     - no row
     - worked
   * - channel
     - channel_point
     - ss_passives_bcs at 0 C
     - out_mv = 50.017 mV, reading 5.97 C, residue 3.1 µV
     - no row
     - worked
   * - channel
     - channel_point
     - ff_passives_wcs at 70 C
     - out_mv = 63.633 mV, reading 81.96 C, residue 27.8 µV
     - no row
     - worked
   * - channel
     - channel_point
     - slow_cold at 0 C
     - out_mv = 50.052 mV, reading 6.17 C, residue 4.4 µV
     - no row
     - worked

The noise_stretch row (0.05 C) is missed at every crossing run here, with 0.087 to 0.092 C. The phase-generator budgets of 10 ns non-overlap and 3 ns early lead hold at every crossing, and so do the OTA budgets of 80 dB DC gain and a unity-gain frequency of 0.2 to 0.4 MHz. The largest noise, 0.0917 C at ss_passives_bcs, is inside the 0.092 C budget that the architecture sets at fast_hot.

Channel readings
----------------

The channel transient has no row of its own. As a check of the run, its reading is compared with the CI corners at the same temperature: the channel bench of the same tree read 50.052 mV (6.17 C) at slow_cold and 0 C, and 63.594 mV (81.74 C) at fast_hot and 70 C. The readings at the crossings lie within 0.22 C of those values before trim, and the high reading is the NF = 1.018 of the npn13G2 card. The precharge residue is the distance of the last P1 sample from the extrapolated value, at most 27.8 µV, which the extrapolation removes, so every transient settled from its precharge as expected.

Level shifters and the VDDD detector
------------------------------------

The converter's level shifters see their worst pairs of supplies at two of the crossings: ss_cold_high holds VDD at 3.6 V against VDDD at 1.08 V, where the up-shifter's pull-downs at 1.08 V fight the cross-coupled pair at 3.6 V, and ff_hot_low holds VDD at 2.7 V against VDDD at 1.32 V. benches/comparator.sp ran there as `signoff sim build/crossings/crossings.toml comparator --corner ss_cold_high,ff_hot_low -j 2` on the tree of commit d0bb1eb. benches/level_shift.sp, a bench of signoff/talus.toml with no row, ran on the tree of commit dc62270 as `signoff sim signoff/talus.toml level_shift --corner tt,slow_cold,fast_hot -j 3` and `signoff sim build/crossings/crossings.toml level_shift --corner ss_cold_high,ff_hot_low -j 2`. Its steady set starts the CONV up-shifter high and the RSTI one low with VDDD at 0 V, ramps VDDD up over 1 ms from 200 µs, disables the core at 1.25 ms and removes VDDD at 1.95 ms; its ramp set raises VDD from 0 in 20 µs with VDDD missing and both logic pins at 0 V, reads both up-shifters' VDD current from 50 to 100 µs, and ramps VDDD up and down again.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - comparator dec_ns, 1 to 500 mV
     - kickback_mv
     - up_delay_ns
     - dn_delay_ns
     - VDDD threshold rising, falling
     - CONVH with VDDD at 0 V
     - CONVH while VDD ramps
     - shifters and detector, µA
     - up-shifters after the VDD ramp, VDDD missing, nA
   * - tt
     - 3.21
     - 4.20
     - 3.62
     - 2.72
     - 0.646 V, 0.573 V
     - 1.1 nV
     - 41 mV
     - 0.0145
     - 0.125
   * - slow_cold
     - 5.04
     - 3.05
     - 4.98
     - 3.34
     - 0.704 V, 0.638 V
     - 11 pV
     - 48 mV
     - 0.0111
     - 0.101
   * - fast_hot
     - 2.56
     - 5.46
     - 2.83
     - 2.37
     - 0.571 V, 0.489 V
     - 64 nV
     - 27 mV
     - 0.0474
     - 0.227
   * - ss_cold_high
     - 5.18
     - 3.56
     - 4.57
     - 3.41
     - 0.706 V, 0.640 V
     - 20 pV
     - 49 mV
     - 0.0114
     - 0.013
   * - ff_hot_low
     - 2.54
     - 4.81
     - 3.32
     - 2.16
     - 0.568 V, 0.487 V
     - 36 nV
     - 26 mV
     - 0.0464
     - 0.155

The comparator decided every case correctly at both crossings (decision_errors = 0) and drew 0.054 µA and 0.034 µA. RSTIH stayed at VDD in every case with VDDD missing. CONVH peaks at 26 to 49 mV while VDD itself is still under a device threshold, and never reaches the converter's switches. With VDDD missing after the VDD ramp, both up-shifters draw 0.013 to 0.23 nA from VDD. The level shifters met their delays (50 ns up, 20 ns down) with a wide margin at both pairs, so no crossing row was added. The comparator figures at tt, slow_cold and fast_hot are from the CI run of commit d0bb1eb, which ran the comparator bench at those corners.

Branch ratio runs of the first core
-----------------------------------

This section keeps the crossing runs of the first core (3 µA a branch, schematic) that changed how the core bench reads its branch ratio. At commit 40520cd the core bench was void at ss_passives_bcs. Its start-up transient ran (talus.core_post on the waveform read 16.4 µs and a settled ΔVBE of 49.94 mV), but the branch ratio runs that follow it took each operating point as the first point of a 2 ns transient. Newton's method, gmin stepping and source stepping failed at every crossing except ff_passives_wcs at 3.6 V, so the ratio was read from ngspice's transient fallback, and at ss_passives_bcs and 3.6 V the fallback itself stopped with a time step too small at xcore.xq1. Elsewhere the fallback landed in one of two states. In the first the core had not settled (printed ratios of 1.21 to 1.68), and in the second RST stood at VDD together with P2, so the reset switch on the bottom plate of C1 (xsr4) and S2 connected the VCM source to VBE2 and fed 15.5 µA into the Q2 array at ff_passives_wcs.

From commit acad4ef the ratio runs start from zero supply like the start-up run, with CLK held, and read the emitter currents 290 µs after EN. The core bench was run again at the four crossings (`signoff sim CONFIG core --corner ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs -j 2`).

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup_us
     - ratio at nominal supply
     - ratio_ppm_per_v
   * - ss_cold_high
     - 7.57
     - 0.99999
     - −11.2
   * - ff_hot_low
     - 21.0
     - 1.00000
     - −13.5
   * - ss_passives_bcs
     - 16.4
     - 1.00000
     - −11.0
   * - ff_passives_wcs
     - 17.35
     - 0.99998
     - −15.7

The second state above is a DC state of the phase generator with CLK held low. A copy of the start-up run with EN tied to the supply ramp and CLK held low reaches it at tt, ss_passives_bcs and ff_passives_wcs. P2 and RST rise with the supply and stay high, and ΔVBE stays at −108 mV at tt (core current 0.15 µA) for the whole 1.2 ms. With the clock running from 2 µs, the first CLK edge takes RST low and ΔVBE is within 0.4 % of its final value (54.77 mV at tt, 49.68 mV at ss_passives_bcs) 22 µs after the supply ramp. From EN, as the core bench drives it, the core starts within 22 µs at every crossing.

At commit 40520cd the same bench was void at the typical corner as well (3.3 V, 27 C), where the fallback failed at all three supplies. With the ratio read from settled start-ups it reads 15.3 µs and −12.1 ppm/V at tt (`signoff sim signoff/talus.toml core --corner tt,slow_cold,fast_hot`).

Not run
-------

Only the shortest bench of each block, the noise bench and channel_point were run, and of the converter only the comparator and level-shifter benches. The conv, conv_channel, channel, supply, idd, settle and mismatch benches were not run at any crossing, so the error, supply and settling rows are not judged at the crossings. The model row has no bench yet. Every crossing was run once, on the extracted filter core only. Only the core bench ramps the supply, and it holds EN low for the first 10 µs, so no bench of the project covers a power-up with EN already high. The state described above is recorded here and is judged by no row.
