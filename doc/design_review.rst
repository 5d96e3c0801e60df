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

Findings on the first schematic
-------------------------------

The first schematic was run in CI on a clean clone, its netlists were read and its noise decks were run again with ngspice's per-source breakdown. A further reading of the plan for the drawn core followed. The findings are numbered on from the cases above. Figures are from the runs named in the last column, on the extracted filter core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Run time. The whole signoff run took 38 min on 8 cores and the settle bench at tt ran past signoff's 30-minute limit for one run (29 and 28 min at the other corners, channel 24 to 27 min, supply 10 min, phases 7 to 8 min). CI failed on time alone.
     - breaks CI
     - The time went into the edges: 2,117 time points per cycle, 1,211 of them under 0.1 ns, at 3.2 Newton iterations a point, with 85 % of the time in evaluating the 164 PSP devices and their 1,150 internal nodes. The step ceiling is now 100 ns, trtol is 10, the load is one nine-finger device, the settle record is 80 cycles, the idd bench averages cycles 6 to 10, and the phases bench has no 2 ns ceiling. Methods that were faster but failed at a corner are in the design notes.
     - Bench run times below, from a timed clean-clone run of `.ci/run`. The same 35 C transient at tt moved by 1.5 µV (0.009 C) from the old tolerances to the new.
   * - 14
     - Direct noise. .noise at OUT in P1 read 27.2 µV at tt and 70 C against 11.0 µV in the noise row. 73 % of the variance was the gate resistance of the MOS load capacitors, which reached OUT at GHz because a bare 2 pF sat on OUT.
     - row not supported by its bench
     - The next stage is a sampling switch and 2 pF released at the end of P1 in every bench (circuits/next_stage.spice). The direct term is what that sampler takes from OUT without its own switch and capacitor, and the inspection carries the load's and the MIM series resistances.
     - Row bode_phase1, whose worst is taken over C1, C2 and the sampling capacitor: the sampling capacitor reads −0.90 % at tt (noise bench at tt).
   * - 15
     - Phase-2 estimator. Each excess conductance was taken with only the plain ones shorted, so the OTA's term saw C1's lower plate floating in P2 and added almost nothing, while .noise put 8.1 µV of the OTA's white noise there (42.4 % at tt).
     - breaks a binding row
     - The conductances of a phase are taken in order of their short-circuit time constants, the faster ones shorted and the slower ones open. This is the fourth recorded attempt on the row.
     - Row bode_phase2 at every corner, 1.49 % at tt. tests/test_bode.py checks the rule against closed forms and an exact Lyapunov solution on networks where the order matters, and shows the old rule failing them.
   * - 16
     - Start-up. The core bench clocked the filter, so the first P1 kicked the core on through C1 whether the start-up leg worked or not, and startup_us was read on a 5 µs grid (20.897 µs at all three corners).
     - a planted fault would pass
     - CLK is held, so the filter stays in reset with its switches on the VBE nodes, and ΔVBE is read continuously to 1 % of its final value. The branch ratio is read at the end of a settled start-up at each supply.
     - Row core_startup: 15.3 µs at tt, 16.4 µs at slow_cold, 17.1 µs at fast_hot. The dead start-up leg fault (tests/faults/dead_startup.patch) reads as not started at all three corners.
   * - 17
     - Clock. The settled output moved by +0.40 C at 90 kHz and −0.44 C at 110 kHz (tt, 27 C): a node did not settle within a phase.
     - unbudgeted sensitivity
     - Measured: the core's loop, slowed by the 15 pF and 5 pF on the mirror's gate lines, was still recovering from C1's charge when each phase ended, and 68 of the 78 µV moved between 100 and 110 kHz at tt lay across the VBE nodes. Removing the decoupling met the row but put bode_phase1 at 20.4 % at slow_cold, and the two smaller decouplings tried failed one row or the other. The decoupling is kept, and the row is open with four recorded attempts (the fourth, a doubled branch current, met it but stopped a fast_hot channel transient).
     - Row clock of signoff/talus.toml (clock bench, 90, 100 and 110 kHz at the corner's temperature), listed in signoff/pending with its best figure; design notes, "Reading follows the clock period".
   * - 18
     - `make sim`, the first command a new user runs, took about 27 min for five temperatures in one process.
     - usability
     - `make sim` runs the channel_point bench, one 20-cycle transient a temperature, at the five temperatures side by side.
     - README. One channel_point transient takes 145 s alone on the extracted core at 35 C, so the five side by side take a few minutes.
   * - 19
     - With a real sampler the direct estimate still missed .noise by 32 % in variance (12.6 against 10.97 µV), from the VCM source reaching OUT through the OTA's non-inverting input, from the load's induced gate noise, and from flicker counted against a white estimate.
     - breaks a budget
     - White noise is compared with white noise, in variance. The VCM path and the load path are terms of their own, and flicker is printed apart as flicker_out_uv.
     - Row bode_phase1 and the noise row: direct estimate 12.80 µV against 12.74 µV of white noise on the sampling capacitor, noise 0.087 C at tt (noise bench at tt).
   * - 20
     - Sampler kick. Read where P1 falls through half the supply, OUT carries the kick of a sampler gated by P1, which has already opened at 2.7 V but not at 3.6 V.
     - breaks a budget
     - OUT is read 10 ns ahead of the fall of P1E through half the supply. The fall of P1E itself kicks VCM by 15 mV through S3 and S5, and the clock edge moves OUT and VCM a few nanoseconds earlier, so the read point lies ahead of both.
     - tests/test_settling.py steps OUT just after the read point and between P1E and P1, and every post reads through talus.settling.p1_samples. Row supply.
   * - 21
     - settle_us moved in steps of one clock period (2.1 % at 468 µs), so a 1 % agreement could not hold.
     - minor
     - The crossing of the 0.1 C band is interpolated along the decay between the last sample outside it and the first inside it, which is exact for the filter's pole. The record ends 80 cycles after EN and the post fails unless the output then stays in the band for 20 cycles.
     - Row settle: 468.55 µs at tt on the schematic without wire loads and 475.24 µs on the extracted core. tests/test_settling.py checks the interpolation against an exact exponential.
   * - 22
     - Fault cost. Faults are planted after every other check on two cores each, so a short-emitter fault on a model bench of three long transients would cost two rounds of about 7 minutes a corner and take the whole run past 30 minutes.
     - breaks CI
     - The model bench runs two 20-cycle transients (0 and 70 C) side by side with short block runs beside them, and takes the loaded core and the switch charge between 0 and 70 C on the straight line between its runs there (design notes, "Model bench on two cores").
     - Timed clean-clone .ci/run of commit 9f3247f: model bench 163 to 174 s a corner, its reruns inside the short-emitter fault 133 to 141 s on two cores, faults 277 s, the whole run 1,354 s and 122 core-minutes.
   * - 23
     - Model absorbs the fault. NF taken from the core as ΔVBE/(V_T·ln 8) would follow a missing emitter, and NF from a lone device would miss the emitter-resistance term (7/8)·I·RE, about 74 µV at the first core's 2.95 µA and about 160 µV at the 6 µA core.
     - breaks CI or the model row
     - NF(T) and RE come from a fixture of one and eight kit npn13G2 at the core's branch currents, β and the branch ratio from branch totals, and the model refuses an effective NF outside 1.00 to 1.05.
     - tests/test_model.py. Timed clean-clone .ci/run of commit 9f3247f: model row 0.024, 0.143 and 0.016 C (tt, slow_cold, fast_hot), and with tests/faults/short_emitter.patch planted by the fault check 22.76, 22.92 and 22.73 C, so the fault is caught at every corner.

Findings on the plan for the drawn core and the converter mode
--------------------------------------------------------------

The channel with its first 3 µA core was run in CI on a clean clone, and the plan for the 6 µA core, its layout and the converter mode was read again against the specification, the earlier findings and the project's netlists and notes. Its ten findings follow, numbered on from the rows above in the order in which they were raised. The converter mode's rows are answered by its first release on transistors, except the flow, which comes with its second. Figures are from the timed clean-clone run named in the last column, with both analog cores extracted and the phase generator schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Converter current. With a conversion running, the channel's 31.0 µA plus a VBE leg of its own, the converter's bias and two 4 µA OTAs came to about 48 µA against the 35 µA row, and an idd bench run with the converter off could not see it.
     - breaks a binding row
     - The converter samples VBE1 and has no transistor of its own in the core. Converter at most 3 µA, converter mode at most 34.5 µA, and the idd bench prints the larger mode with VDD's and VDDD's currents added.
     - Row idd in the timed clean-clone .ci/run of commit dc62270, which prints the three cases: channel mode after a VDD ramp from 0 V with VDDD at 0 V 30.74 µA, channel mode with VDDD present 30.79 µA, converting 33.11 µA (VDD's and VDDD's currents added), against 35 µA and the mode's budget of 34.5 µA.
   * - 25
     - Missing VDDD. With VDDD at 0 V the CONV up-shifter's cross-coupled pair keeps whatever state the VDD ramp left, and a CONV that comes up high turns the converter on in channel mode.
     - breaks a binding row
     - A VDDD detector on the VDD side holds CONVH low and RSTI high while VDDD is missing.
     - The idd bench's power-up case: VDD from 0 V in 5 µs with VDDD and the logic's pins at 0 V and no initial condition, five cycles, CONVH low, RSTIH high and 30.74 µA (timed clean-clone .ci/run of commit dc62270). The level_shift bench, outside CI at every corner and both crossings, starts the CONV up-shifter high with VDDD missing and holds CONVH low (doc/crossings.rst).
   * - 26
     - Faults on a drawn core. Once the benches simulate the extraction of the clean GDS, a fault patched into the schematic alone no longer reaches them.
     - planted faults would pass
     - The short-emitter and dead start-up patches edit layout/ptat_core.py with the schematic, and their build step (make extract) draws and extracts the faulted copy. The faulted extractions were read once: xq2h's emitter on a net of its own, the start-up gate on enb (design notes, "Faults on the drawn core").
     - Fault check of signoff/talus.toml in the timed clean-clone .ci/run of commit 57f8987: the dead start-up leg reads as never started at all three corners and the short emitter moves the model row to 22.66 to 22.75 C, both on faulted extractions.
   * - 27
     - Recovery against its budgets. The fourth core attempt read 0.063 C at slow_cold for ±10 % of clock against the core's 0.05 C, and 0.0895 to 0.0911 C of noise against 0.085 C; a bound on the last microsecond's slope does not bound the shift.
     - breaks budgets
     - The clock row is the shift itself, at every corner, with the drift over the last microsecond of each phase printed beside it. Noise budget 0.092 C at fast_hot. Three attempts on the core's 0.05 C are recorded (design notes, "Reading follows the clock period"), the best 0.063 C at slow_cold, and the budget is in signoff/pending.
     - Rows clock and noise in the timed clean-clone .ci/run of commit 57f8987: clock 0.017, 0.066 and 0.007 C (tt, slow_cold, fast_hot), with the core's drift over the last microsecond of P2 at 110 kHz 0.050, 0.101 and 0.026 C printed beside it; noise 0.0911 C at fast_hot.
   * - 28
     - Run time. A channel bench run took 690 s of its 720 s, the drawn core adds devices, and a conversion on the whole channel would be rerun by a fault at every corner.
     - breaks the run-time budgets
     - The PTAT core's fingers are merged as the filter core's are. conv is the converter alone with its inputs from sources and its bias from a copy of the core's mirror devices, and the whole-channel conversion (conv_channel) runs once at tt. A conversion is 33 cycles, and a conv run still takes about 5 minutes against 4 (design notes, "Conversion run time", five attempts); it is listed in signoff/pending, and the comparator fault reruns one conversion, at fast_hot.
     - Timed clean-clone .ci/run of commit 57f8987: channel bench 476 to 493 s a corner, the faults' reruns 24 to 110 s, the whole run 1,054 s and 93 core-minutes (table below).
   * - 29
     - Layout plan. npn13G2's pins are c b e bn, and the cascodes, with their bulks on their sources, cannot share the mirror's well.
     - minor
     - layout/ptat_core.py joins each unit's collector and base at its VBE node and its emitter and bn at VSS with equal wiring, and draws the cascodes in wells of their own.
     - LVS of the drawn core (signoff/ptat_core.toml); scripts/check_matching.py reads 0 µm between Q1 and the centroid of Q2 and between the mirror branches, and tests/faults/swapped_q1.patch is caught in the timed clean-clone .ci/run of commit 57f8987.
   * - 30
     - The flow bench read setup only at slow and hold only at fast.
     - minor
     - Both slacks at both corners.
     - The flow bench is not built in this release; it is listed in signoff/pending (conv_flow), to read both slacks at both corners.
   * - 31
     - The level shifters' worst pairs (ss, 0 C, VDD 3.6 V with VDDD 1.08 V) are never run, since VDDD follows each corner.
     - minor
     - Two crossing runs with the worst pairs.
     - doc/crossings.rst: benches/level_shift.sp and benches/comparator.sp at ss_cold_high (ss, 0 C, VDD 3.6 V, VDDD 1.08 V) and ff_hot_low (ff, 70 C, VDD 2.7 V, VDDD 1.32 V).
   * - 32
     - Comparator timing and the converter's load on OUT. A 50 ns decision changes b inside P1, and α·C_u draws charge from OUT that the benches' sampler does not.
     - minor
     - Comparator at the fall of P2E, decided within 10 ns; the next stage on OUT empties its 2 pF in P2.
     - Row conv_decision (comparator bench, decision after the fall of P2E, 1 to 500 mV of either sign) and the conv rows in the timed clean-clone .ci/run of commit c4ed450; circuits/next_stage.spice empties its 2 pF to VCM in P2 in every channel bench.
   * - 33
     - Stale lines. (7/8)·I·RE is about 150 µV at 6 µA, not 74 µV; the CLK down-shifter's current had no budget; the first integrator's offset is not shaped by an incremental loop.
     - minor
     - The emitter-resistance figure is corrected in row 23 and in tests/test_model.py (160 µV at 5.9 µA and 31 Ω). The shifters and the detector are budgeted at 0.1 µA together, and the first integrator's offset drift in the converter model.
     - tests/test_model.py; the model bench prints term_re at about 165 to 250 µV. The level shifters and the detector draw 0.015 µA at tt with CLK toggling (level_shift bench at tt, outside CI). The offset drift waits for the converter model, listed in signoff/pending (conv_model).

Findings after the converter mode's release
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Up-shifter latch without VDDD: after a VDD ramp hn floated, its output inverter conducted, and idd read 79 µA at tt.
     - breaks a binding row
     - An NMOS cross-coupled pair completes the latch.
     - idd power-up case, 30.74 µA (CI run of commit dc62270).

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

Bench run time after the repairs
--------------------------------

In the timed clean-clone `.ci/run` of commit dc62270 (1,956 s, 154 core-minutes, with the converter mode), the channel bench took 621 to 655 s a corner, the settle bench 535 to 536 s, the model bench 162 to 165 s, the supply bench 118 to 128 s, the phases bench 69 to 83 s, idd 335 s with its power-up case, the conv bench 267 to 281 s a conversion, conv_channel 448 s, and inside the fault check the comparator fault's conversion 302 s. The run of commit c4ed450 took 2,275 s, with the channel bench at 786 to 818 s a corner on the same channel decks. Both budgets and the channel bench's run are listed in signoff/pending.


The times below are wall seconds of each run in the timed `.ci/run` on a clean clone of commit 1320081 with an empty HOME, with signoff running six benches side by side on an 8-core machine of the project's kind and the extracted filter core. The whole `.ci/run` took 1,257 s of wall time and 107 core-minutes of user time, and the talus configuration's spec group 1,107 s. The run of commit 8c930b3 before it, with four benches side by side, took 1,893 s with the channel runs at 803 to 833 s.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 40

   * - Bench
     - Before, CPU s at tt
     - After, wall s (tt, slow_cold, fast_hot)
     - What runs now
   * - channel
     - 1171
     - 776, 740, 769
     - five 20.5-cycle transients, 0 to 70 C, step ceiling 100 ns
   * - settle
     - 1306
     - 615, 611, 589
     - one 80-cycle transient from EN
   * - clock
     - (new)
     - 232, 237, 223
     - three 10.5-cycle transients at 90, 100 and 110 kHz from a precharge at the corner's temperature
   * - supply
     - 451
     - 152, 153, 143
     - two 10.5-cycle transients at 2.7 and 3.6 V from a precharge at the corner's temperature
   * - phases
     - 330
     - 115, 117, 114
     - one 200 µs transient, no step ceiling below 100 ns
   * - idd
     - 241
     - 76 (tt only)
     - one 10.5-cycle transient, five cycles averaged
   * - core
     - 123
     - 40, 45, 43
     - start-up with the phases idle and three branch-ratio start-ups
   * - loop
     - 5
     - 10, 14, 17
     - AC double injection in both phases
   * - noise
     - 8
     - about 30 a corner
     - block runs, injection and .noise runs with the per-source breakdown

One budget is not met: a channel run takes 12.3 to 12.9 minutes against 12. The faults took 110 s after the spec group. A 20-cycle transient at 35 C takes 145 s alone on the extracted filter core against about 100 s on the schematic, because the extraction holds the input pair as 64 finger devices and the other split devices as their fingers, 128 MOS devices where the schematic has 41. The same transient took 167 s with four benches side by side. Merging the parallel fingers in an extraction of the project's own, which signoff accepts when it matches the schematic and keeps Magic's capacitance, is the next step and was not done. Every figure of the results table moved by less than 0.01 C between the old and the new tolerances on the same circuit (1.5 µV at tt and 35 C, 0.8 µV at slow_cold and 0 C, noise bench unchanged), and settle_us is now interpolated, so it no longer moves in steps of one period.

Bench run time with the model bench
-----------------------------------

The times below are wall seconds of each run, from the first to the last file that it wrote, in the timed `.ci/run` on a clean clone of commit 9f3247f with an empty HOME, signoff running six benches side by side on an 8-core machine of the project's kind. The whole `.ci/run` took 1,354 s of wall time and 122 core-minutes of user time, the talus configuration's spec group 1,030 s and its faults 277 s. The earlier figures are those of the run of commit 1320081 above, on Magic's netlist with every finger a device and the pulse clock.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 40

   * - Bench
     - Commit 1320081, wall s (tt, slow_cold, fast_hot)
     - Commit 9f3247f, wall s (tt, slow_cold, fast_hot)
     - What runs
   * - channel
     - 776, 740, 769
     - 690, 659, 678
     - five 20.5-cycle transients, 0 to 70 C, on the extraction with merged fingers and the piecewise-linear clock
   * - settle
     - 615, 611, 589
     - 570, 567, 536
     - one 80-cycle transient from EN
   * - clock
     - 232, 237, 223
     - 177, 176, 166
     - three 10.5-cycle transients at 90, 100 and 110 kHz
   * - model
     - (new)
     - 174, 163, 163
     - held operating points, two 20-cycle transients (0 and 70 C), two joined-input runs, the npn fixture and the noise inputs, three ngspice processes at once
   * - supply
     - 153, 154, 143
     - 133, 133, 120
     - two 10.5-cycle transients at 2.7 and 3.6 V
   * - phases
     - 116, 118, 114
     - 89, 87, 86
     - one 200 µs transient
   * - idd
     - 75 (tt only)
     - 64 (tt only)
     - one 10.5-cycle transient, five cycles averaged
   * - core
     - 41, 46, 43
     - 39, 46, 39
     - start-up with the phases idle and three branch-ratio start-ups
   * - noise
     - 21, 22, 20
     - 12, 13, 15
     - block runs, injection and .noise runs with the per-source breakdown
   * - loop
     - 10, 14, 17
     - 7, 9, 9
     - AC double injection in both phases

Inside the fault check, on two cores each, the short-emitter fault's model bench took 133, 135 and 141 s, the dead start-up leg's core bench 34, 34 and 30 s and the lost non-overlap's phases bench 88, 93 and 82 s (tt, slow_cold, fast_hot). Every run is under its budget, but the channel bench keeps only 30 s of its 12 minutes at tt: a machine 5 % slower than this one would miss it. The mismatch bench's 30 samples take about 2 s each.

Against the run of commit 1320081 the figures of the results table moved by less than 0.01 C, except the mismatch samples (0.164 to 0.235 C against 0.177 to 0.258 C) and settle (473 against 475 µs at tt and 475 against 480 µs at fast_hot). The kit divides each MOS device's threshold and mobility mismatch by the square root of m·W·L, so for those a merged instance draws what its fingers drew together; its width and length offsets (3 nm each) are drawn once for all its fingers, where separate fingers drew one each, so that part of the spread is larger on the merged netlist. The 30 samples are new draws (the netlist holds fewer devices), not the old samples moved.

Bench run time with both cores drawn
------------------------------------

The times below are wall seconds of each run, from the first to the last file that it wrote, in the timed `.ci/run` on a clean clone of commit 57f8987 with an empty HOME, signoff running six benches side by side on an 8-core machine of the project's kind. Both analog cores are simulated from their merged extractions. The whole `.ci/run` took 1,054 s of wall time and 93 core-minutes of user and system time, the talus configuration's spec group 764 s and its faults 214 s. The earlier figures are those of the run of commit 9f3247f above, with the PTAT core as a 3 µA schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Bench
     - Run of commit 57f8987 (tt, slow_cold, fast_hot)
     - Run of commit 9f3247f
     - What one run holds
   * - channel
     - 493, 476, 484
     - 690, 659, 678
     - five 20.5-cycle transients, 0 to 70 C
   * - settle
     - 381, 394, 390
     - 570, 567, 536
     - one 80-cycle transient from EN
   * - clock
     - 142, 141, 137
     - 177, 176, 166
     - three 10.5-cycle transients at 90, 100 and 110 kHz from a precharge at the corner's temperature
   * - model
     - 129, 135, 139
     - 174, 163, 163
     - held operating points one temperature a deck, two 20-cycle transients (0 and 70 C), two joined-input runs, the npn fixture and the noise inputs, three ngspice processes at once
   * - supply
     - 99, 104, 97
     - 153, 154, 143
     - two 10.5-cycle transients at 2.7 and 3.6 V
   * - phases
     - 77, 67, 65
     - 116, 118, 114
     - one 200 µs transient
   * - idd
     - 59 (tt only)
     - 75 (tt only)
     - one 10.5-cycle transient, five cycles averaged
   * - core
     - 31, 38, 26
     - 41, 46, 43
     - start-up with the phases idle and three branch-ratio start-ups
   * - noise
     - 12, 14, 12
     - 21, 22, 20
     - block runs, injection and .noise runs with the per-source breakdown
   * - loop
     - 5, 7, 6
     - 10, 14, 17
     - AC double injection in both phases
   * - mismatch
     - about 1 a sample, 30 samples (tt only)
     - about 2 a sample
     - one DC temperature sweep a sample

Inside the fault check, on two cores each, the short emitter's model bench took 106, 110 and 100 s, the dead start-up leg's core bench 24, 39 and 29 s and the lost non-overlap's phases bench 76, 68 and 51 s (tt, slow_cold, fast_hot), against 4 minutes. The channel bench keeps 227 s of its 12 minutes at its slowest corner. Every run is faster than on the 3 µA schematic core although the drawn core adds devices; where the time went was not measured.
