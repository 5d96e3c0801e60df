Design review
=============

The plan of the channel was reviewed against the specification before any circuit was drawn, and again after a second reading of the plan. Each finding below was worked as a concrete case. The table keeps the failing case, its severity, the fix taken and the bench or run that covers it. Figures quoted here come from the schematic runs named in the last column.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each block at its own supply share still failed the supply row. An OTA offset coefficient of 20 µV/V is doubled at OUT by (1 + C1/C2), 0.22 C/V, and a core ratio coefficient of 0.1 %/V costs 0.165 C/V at 343 K. The sum was 0.64 C/V at fast_hot.
     - breaks a binding row
     - Shares set to OTA offset ≤ 5 µV/V, core ratio ≤ 0.08 %/V, switch charge ≤ 0.18 C/V, settling 0.07 C/V, each at its worst corner, 0.44 C/V in all.
     - Row supply at every corner (supply bench); the core bench prints ratio_ppm_per_v.
   * - 2
     - Eq. 21 assumes α ≪ 1. At α = 0.2 the direct noise taken by Eq. 10 at OUT in the read phase is larger, and the noise row was within 4 % of its limit.
     - row at risk
     - Direct term taken from Eq. 10 at OUT at the end of P1. C_L raised to 80 pF as an sg13_hv MOS capacitor.
     - Row noise; the noise bench prints direct_uv_est beside out_p1_noise_uv, the .noise at OUT in the P1 state.
   * - 3
     - C1 is fed through the VBE nodes, whose resistance and noise temperature differ from a switch at T, so .noise on C1 misses Eq. 12a and Eq. 15a by 37 to 43 %.
     - breaks binding rows
     - The Fig. 4 inspection carries each VBE node's source resistance and noise temperature, from a .noise run of the core at the row's temperature, as an excess term in series with its switch.
     - Rows bode_phase1 and bode_phase2 (worst capacitor of each phase).
   * - 4
     - The npn13G2 card has NF = 1.018 with TNF = 1.5e-4/K. The reading is several degrees high before trim, and TNF leaves curvature after trim.
     - breaks a binding row
     - NF(T) is a line of the error budget (0.18 C). The model, when built, takes NF(T) from the core's block run.
     - channel bench prints raw_error_c; the model row is pending.
   * - 5
     - A non-overlap latch alone does not remember in which half of CLK EN arrived, so P2 could come first and dump stale charge. A retiming flip-flop is bistable at an operating point and has a metastable window.
     - breaks the phases row
     - EN is retimed by a master-slave flip-flop on the rising CLK edge that EN low clears. P2 is further held until a P1 has been seen since EN, so a late decision can only shorten the first P1.
     - Row phases: EN raised and dropped once in each CLK half and once within 1 ns of an edge.
   * - 6
     - A single voltage probe between OUT and OUTFB reads the loop gain high because OUTFB is loaded by OUT, and an open break on OUTFB drops 17 pF of real load.
     - can pass a failing loop
     - Double injection at the OUT to OUTFB break with every capacitor in place, in the transfer and the hold phase.
     - Row phase_margin; tests/test_loopgain.py checks the double injection against the return ratio of a nodal solution and shows the single probe reading high.
   * - 7
     - The plan left the core's diode resistance out of the settling of C1. With low Gm and wcs rppd the slowest mode was 4.9 time constants and its residue moved with the switch overdrive.
     - breaks a budget
     - Branch current 3 µA, Gm ≥ 150 µS at slow_cold, settling share of 0.07 C/V in the supply budget.
     - Row supply; the loop bench prints ugf_hz at every corner.
   * - 8
     - The CPU time of a signoff run was counted at 60 s per transient without a measurement.
     - budget wrong
     - A 20-cycle channel transient at tt is timed before the benches are written, and each bench's CPU time is recorded below. The transient took over 90 s, so the plan is redone below.
     - Bench times below.
   * - 9
     - With the switches held in a phase, VG has no DC path, so the OTA sits open-loop at the noise operating point.
     - minor
     - The noise, loop and mismatch benches set the operating point through an inductor from OUT to VG, open at every analysis frequency.
     - The noise bench prints vout_op_mv and fails beyond 10 mV; the loop bench fails likewise on either phase's operating point (tests/test_loop_post.py), after a false operating point at slow_cold (design notes).
   * - 10
     - The 6 × 6 MIM array holds 36 units with its dummies. With C_L on MIM as well the chip would be at 91 % of MIM.gR.
     - minor
     - C_L is an array of sg13_hv PMOS inversion capacitors to VDD (circuits/output_load.spice).
     - The layout script will print the MIM area; the layout is pending.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With the OTA's current mirror in a PMOS load, the diode side sits one VSG below VDD while OUT stays near 0.85 V. A 1 V step of VDD then moves the input offset by 1/A0, about 100 µV/V at 80 dB, 1.1 C/V at OUT.
     - breaks a binding row
     - The mirror is formed in the NMOS folding devices, referred to VSS, and the PMOS devices are plain current sources.
     - Row supply: 0.013 C/V at tt (supply bench at tt). A unity-feedback run of the OTA alone at fast_hot, not a signoff bench, gave a systematic offset coefficient of 0.45 µV/V and 4.6 µV/V (one sigma) over mismatch, most of it from IBIAS moving 2.6 % across the supply range.
   * - 12
     - The plan fitted half-size dummies on all four early switches. Those on VG take and return equal charge every cycle and remove nothing.
     - breaks a budget
     - S3 to S6 were made equal with no dummies first. Simulation did not bear out the expected pairwise cancellation: OUT moved 128 µV per volt of VDD at tt, because S4 and S6 open into the stiff virtual ground and return nearly all their charge to it. Dummies driven by P2 were placed on the top plates of C1 (0.6/0.45 µm) and C2 (1/0.45 µm, which also takes the top plate's share of the S7 charge), never on VG.
     - Row supply: 0.013 C/V at tt (supply bench at tt).

Resolution of the two cases: case 11 is fixed (the mirror is in the NMOS folding devices); case 12 is wrong as stated, since the pairs did not cancel in simulation, and the charge is handled by dummies on the top plates of C1 and C2.

Bench CPU time
--------------

Before any bench was written, one 20-cycle channel transient at tt took 59.7 s of one core at the planned tolerances. Its P1 samples then scattered by ±25 µV, which the extrapolation from the last two samples multiplies by six, so the charge tolerance was tightened to chgtol = 1e-17, and the same transient took 112 to 117 s: over the 90 s at which the plan is redone. The times below are CPU seconds of one bench at tt on one core, each from `signoff sim signoff/talus.toml BENCH --corner tt` on the schematic as committed with the reset switches, except where the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 14 40

   * - Bench
     - CPU s at tt
     - What runs
   * - channel
     - 1171
     - five 20.5-cycle transients, 0 to 70 C: 234 s each (run before the reset switches were added)
   * - settle
     - 1306
     - one 1.21 ms transient from EN (run before the reset switches were added)
   * - supply
     - 451
     - two 20.5-cycle transients at 2.7 and 3.6 V (run before the reset switches were added)
   * - phases
     - 330
     - one 200 µs transient with a 2 ns step ceiling
   * - idd
     - 241
     - one transient at 3.3 V (run before the reset switches were added)
   * - core
     - 123
     - start-up transient and branch-ratio runs (run before the reset switches were added)
   * - mismatch
     - 104
     - 30 samples of a held-phase operating point, 21 s on 8 cores
   * - noise
     - 8
     - operating points, AC and .noise runs of the core, the OTA and the held phases
   * - loop
     - 5
     - AC double injection in both phases

The channel transient takes 234 s against the 60 s of the plan, four times over. At three corners these benches add up to about 175 core-minutes without the model bench and the faults, against 100 core-minutes planned with them. The plan is redone so: the longest single run, the settle bench at its slowest corner, sets the wall time of a signoff run on 8 cores (about 25 minutes planned; the CI run of commit eabbef1 took 950 s for the whole signoff run); the model bench, when it is built, takes its terms from operating-point and AC block runs and not from channel transients, so that the short-emitter fault, which reruns the model row at every corner, costs minutes and not hours; and no further transient bench is added at three corners without removing one.
