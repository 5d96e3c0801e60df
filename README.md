# talus-therm

talus-therm is a bipolar temperature-sensing channel in IHP SG13G2 for a medical wearable patch. A self-biased PTAT core on npn13G2 produces ΔVBE at a 1:8 emitter ratio, a bottom-plate switched-capacitor first-order low-pass samples it and delivers it at OUT referred to VCM, and a transistor-level phase generator clocks the filter from a 100 kHz bench clock. Every block is sg13_hv on one 2.7 to 3.6 V supply. The output, read through the nominal slope (k/q)·ln 8 = 179.2 µV/K and trimmed at 0 C and 70 C, follows die temperature within the specification's ±1.5 C. A converter mode behind the filter, a second-order incremental ΔΣ with its logic in SystemVerilog on a second 1.2 V supply, turns the reading into a 16-bit code (below, "Converter mode").

The filter is the low-pass of Fig. 5 of Enz, Krummenacher and Boukhayma, "Simple Thermal Noise Estimation of OTA-based Switched-capacitor Filters", with α1 = α2 = 0.2 (C1 = C2 = 20 pF, C = 100 pF). Its thermal noise is designed with the Bode theorem extended to OTA-based circuits (Section III of that paper), and the noise bench checks the inspection of every switched capacitor against .noise runs with the switches held in each phase.

```
            +-----------+  VBE1, VBE2  +---------------------------------------+
   EN ----->| ptat_core |------------->| filter_core                           |
            |  Q1, 8xQ2 |  IBIAS       |  sc_network: C1, C2, C, S1..S8, reset |---+--- OUT
            +-----------+------------->|  ota: folded cascode, PMOS input      |   |
              PB, PC (pinned, unloaded)
                                       +---------------------------------------+   = C_L 80 pF
   CLK ---->+-----------+  P1 P1E P2 P2E RST         ^                             |
   EN ----->| phase_gen |----------------------------+                    VCM --> (filter ground)
            +-----------+
```

## Results

Both analog cores are drawn, and each signs off on its own configuration with zero DRC errors and an LVS match. The filter core (doc/filter_core_layout.png, 290,239 µm² with 119,771 µm² of MIM) holds the phase margin row on its extraction in signoff/filter_core.toml. The PTAT core (doc/ptat_core_layout.png, 24,323 µm², 319.7 × 76.1 µm) holds the start-up row on the core alone, extracted, with the filter core's schematic as its load, in signoff/ptat_core.toml. Its nine npn13G2 sit in a 3 × 3 array with Q1 in the centre, and the project's matching script reads 0 µm between Q1's emitter and the centroid of the eight Q2 emitters and between the centroids of the two mirror branches (limit 0.5 µm each). Every bench of signoff/talus.toml simulates both cores from Magic's extractions with identical fingers merged (scripts/merge_fingers.py), and the phase generator from its schematic with its wire loads.

The figures below are printed by `signoff run` as `.ci/run` calls it, in a timed run of `.ci/run` on a clean clone of commit dc62270 with an empty HOME on an 8-core machine of the project's kind, which took 1,956 s (154 core-minutes), over the 30 minutes and 150 core-minutes that the project allows (below). All three configurations ended SIGNOFF PASS, and all seven planted faults were caught. The Netlists column says how the blocks of each row were simulated. The commit after it changes only documents.

| Row | Limit | tt (3.3 V, 27 C) | slow_cold (ss, 2.7 V, 0 C) | fast_hot (ff, 3.6 V, 70 C) | Netlists | State |
|---|---|---|---|---|---|---|
| error_tt, error: error after two-point trim, 0 to 70 C | at most 1.5 C | 0.202 C | 0.198 C | 0.204 C | both cores extracted, phase generator schematic | met |
| error_mismatch: same, 30 mismatch samples at tt | at most 1.5 C | 0.151 to 0.230 C | not run (tt only) | not run (tt only) | both cores extracted, phases held | met |
| noise: output noise at 70 C, Bode estimate | at most 0.1 C | 0.0895 C | 0.0882 C | 0.0911 C | both cores extracted, phases held | met |
| bode_phase1: phase 1 .noise against the Bode value, worst of C1, C2 and the sampling capacitor, 70 C | at most 20 % | 4.76 % | 6.90 % | 2.53 % | both cores extracted, phases held | met |
| bode_phase2: phase 2 .noise against the Bode value, 70 C | at most 20 % | 4.06 % | 3.83 % | 4.24 % | both cores extracted, phases held | met |
| supply: sensitivity, 2.7 to 3.6 V | at most 0.5 C/V | 0.162 C/V | 0.202 C/V | 0.136 C/V | both cores extracted, phase generator schematic | met |
| idd: supply current at 3.3 V, the larger of channel mode after a VDD ramp from 0 V with VDDD at 0 V, channel mode with VDDD present and converting (VDD and VDDD added) | at most 35 µA | 33.11 µA converting (channel mode 30.74 µA after the ramp with VDDD at 0 V, 30.79 µA with VDDD present) | not run (tt only) | not run (tt only) | both cores extracted, phase generator and converter schematic | met |
| core_startup: PTAT core start from EN, phases idle | at most 1000 µs | 8.78 µs | 11.13 µs | 8.82 µs | both cores extracted, phase generator schematic (talus); 8.86, 11.17 and 8.84 µs on the extracted core alone with the filter core's schematic as load (ptat_core) | met |
| settle: OUT within 0.1 C of final after EN | at most 1000 µs | 455 µs | 484 µs | 454 µs | both cores extracted, phase generator schematic | met |
| phase_margin: OTA in the transfer phase, real load | at least 60° | 90.7° | 91.2° | 90.4° | both cores extracted, phases held (talus); 90.7°, 91.2° and 90.4° on Magic's filter core extraction with the PTAT core's schematic (filter_core) | met |
| phases: sequence violations | 0 | 0 | 0 | 0 | phase generator schematic, both cores extracted as its load | met |
| clock: reading shift for ±10 % of clock, a row of the project's own | at most 0.1 C | 0.017 C | 0.067 C | 0.008 C | both cores extracted, phase generator schematic | met |
| model: model against transistors before trim, at 0 and 70 C | at most 0.5 C | 0.051 C | 0.002 C | 0.060 C | both cores extracted, phase generator schematic | met |
| conv_code, conv_code_cold, conv_code_hot: converter code against the ideal loop on the same inputs, n = 32, a row of the project's own | at most 1 step | 0 (152 against 152, the reading at 0 C) | 0 (152 against 152, at 0 C) | 0 (193 against 193, at 70 C) | converter alone: its blocks and the phase generator schematic, bias from a copy of the core's mirror | met |
| conv_swing, conv_swing_cold, conv_swing_hot: largest integrator state about VCM, both integrators | at most 0.5 V | 0.164 V | 0.163 V | 0.248 V | as conv_code | met |
| conv_channel_code: channel and converter, n = 32 at 27 C, code against the ideal loop on the output and VBE1 that the run sampled | at most 1 step | 1 (167 against 168) | not run (tt only) | not run (tt only) | both cores extracted, phase generator and converter schematic | met |
| logic_failures, logic_unknown: conv_logic against the ideal loop's codes, and outputs unknown after reset (Icarus) | 0 | 0 and 0 | no corners | no corners | RTL | met |
| error_stretch, error_mismatch_stretch (stretch, gate nothing) | at most 0.75 C | 0.202 C; 0.151 to 0.230 C | 0.198 C | 0.204 C | as error and error_mismatch | met |
| noise_stretch (stretch, gates nothing) | at most 0.05 C | 0.0895 C | 0.0882 C | 0.0911 C | as noise | missed |

Other figures of the same run: OUT − VCM reads 50.052 mV at 0 C and 63.615 mV at 70 C at tt, 11.9 C high at 70 C before trim (the npn13G2 card's emission coefficient, below); the core draws 13.3 µA at tt with 55.24 mV of ΔVBE and 1.47 µA at IBIAS; the OTA has 85.2 dB of DC gain and a unity-gain frequency of 235 kHz in the transfer phase at tt; the phase generator's non-overlap gap is 21.3 ns at tt (18.0 ns at fast_hot, 25.9 ns at slow_cold), with the early phases leading by 7.4 ns. The clock bench prints beside the shift how far VBE1 − VBE2 moves over the last microsecond of each phase: at 110 kHz 0.049 C at tt and 0.099 C at slow_cold in P2. The core's part of the clock row, budgeted at 0.05 C, reads 0.067 C at slow_cold and stands in signoff/pending with three recorded attempts (doc/design_notes.rst, "Reading follows the clock period"). signoff/pending also lists what the converter mode still lacks (its model, its flow and its drawn core) and the run-time misses below. The planted faults are caught: the dead start-up leg and the short emitter, which now patch layout/ptat_core.py with the schematic and are extracted again in the faulted copy, read as never started (startup_us at its 1,000,000 µs mark) and a model row of 22.66 to 22.75 C; the lost non-overlap reads 22 sequence violations; the PTAT core's swapped Q1 moves Q1 10.99 µm from the centroid of Q2, which the matching script reports; and the filter core's missing substrate ties fail the LU.b script. The project's LU.b and wide-metal spacing scripts find no violation in either core. The corner crossings are in doc/crossings.rst.

In the same run a channel bench run took 621 to 655 s at a corner, inside its 12-minute budget, the settle bench 535 to 536 s, the model bench 162 to 165 s, the conv bench's conversions 267 to 281 s (302 s inside the comparator fault), conv_channel 448 s and idd 335 s; the whole run took 1,956 s and 154 core-minutes. The channel runs took 786 to 818 s in the run of commit c4ed450 on the same channel decks, so a channel run's time moves by about a fifth from one run to the next and its margin under 12 minutes is thin. The converter's benches (conv, conv_channel, idd and the comparator fault) took 32 core-minutes. signoff noted that the operating points of the settle and phases benches at tt were found only by ngspice's transient fallback; those decks are the same as in the run of commit c4ed450, and their rows were met. The misses of run time are listed in signoff/pending. doc/design_review.rst lists every bench. The datasheet's table and plots (doc/datasheet_table.rst and doc/datasheet_*.png) are drawn from this run by scripts/datasheet.py.

doc/channel_tt.png is drawn by `make plots` from the settle bench at tt of the CI run of commit eabbef1, on the first schematic: the non-overlapping phases at the sixth P1 after EN, the core's start and OUT settling from reset.

![Whole channel at tt](doc/channel_tt.png)

![Filter core layout](doc/filter_core_layout.png)

![PTAT core layout](doc/ptat_core_layout.png)

## Converter mode

Behind the filter, a second-order incremental ΔΣ converter balances α·(V(OUT) − V(VCM)) against VBE1, as in the precision BJT sensors of Pertijs and Makinwa, and returns the fraction of ones

    μ = α·ΔVBE / (VBE1 + α·ΔVBE),    T = A·μ − B

as a 16-bit code after N = 32·2^NSEL clock cycles. α·C_u (six units of 1/3 pF, 2 pF) samples OUT against VCM and C_u samples VBE1 against VSS in every P1, so OUT and VBE1 carry the same charge whatever the bit is. In P2 the bit b picks which charge enters the first integrator, +α·C_u·(OUT − VCM) for b = 0 or −C_u·VBE1 for b = 1, and the other capacitor is emptied to VCM. The second integrator takes V1 without delay through C_u2 and in proportion through C_p, and a dynamic comparator decides b at the fall of P2E. The logic, rtl/conv_logic.sv, runs on its own supply VDDD, counts the bits into two cascaded accumulators and delivers RESULT and DONE. A and B come from the same two-point trim as the analog reading.

α makes VBE1 + α·ΔVBE flat at mid-range. The alpha bench (a DC temperature sweep of the extracted core) reads dVBE1/dT = −1.160 mV/K and d(ΔVBE)/dT = 193.8 µV/K at 35 C at tt, so α = 5.99 (5.89 at slow_cold, 6.05 at fast_hot), and the converter uses six units to one. μ then runs from 0.288 at 0 C to 0.366 at 70 C, and one code step at N = 256 is 1/32,896 in μ, about 0.027 K.

```
   OUT - VCM --- alpha*C_u --+   both sample in every P1; in P2, b picks the charge that enters C_I1
   VBE1 -------- C_u --------+-- VG1 -- conv_ota -- V1 -- C_u2, C_p -- VG2 -- conv_ota -- V2 -- comparator -- b
                                                                                              (fall of P2E)  |
   b, CLK ---- level_down ---- conv_logic (VDDD, d_cosim in Icarus) ---- RESULT[15:0], DONE                 |
   CONV, RSTI -- level_up -- vddd_detect (CONVH low, RSTIH high while VDDD is missing) -- conv_bias, resets -+
   PB, PC (ptat_core) -- conv_bias -- IB1, IB2
```

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDD | supply | 1.08 to 1.32 V | the converter logic's supply |
| RSTN | input | VDDD logic | low clears the logic; CONV low, RSTI high, DONE and RESULT 0 |
| START | input | VDDD logic | sampled at the falling edge of CLK; starts a conversion when idle, ignored during one |
| NSEL[1:0] | input | VDDD logic | N = 32·2^NSEL cycles, 32 to 256 |
| RESULT[15:0] | output | VDDD logic | the last code, Σ over n of Σ over k ≤ n of b_k, at most N(N + 1)/2 |
| DONE | output | VDDD logic | high from the end of a conversion until the next one starts |

A conversion starts at the first falling edge of CLK at which START is high: CONV rises and RSTI stays high for one cycle, which empties both integrators in that cycle's P1 and holds b at 0. The bits of the next N falling edges are counted, the first of them the 0 held by RSTI, and at the last one RESULT is loaded, DONE rises and CONV falls. The logic samples b at the falling edge of CLK, midway between two decisions. A detector of VDDD on the VDD side, biased from the core's mirror line, holds CONVH low and RSTIH high while VDDD is under about 0.6 V, so a missing or late VDDD never turns the converter on. Each up-shifter's latch has cross-coupled pairs to both rails, so with VDDD missing or late its nodes sit at the rails and both shifters draw under 0.3 nA from VDD (doc/crossings.rst).

One conversion at tt of the converter alone, at each end of the channel's range: `make conv` (about 5 minutes, two runs side by side). The logic bench alone: `make rtl` and `python3 -m talus.logic_bench`.

The converter's rows are in the results table above, from the same run. At every corner the conversion at N = 32 gives the ideal loop's code on the same inputs: 152 for the channel's reading at 0 C (OUT − VCM = 50.05 mV, VBE1 = 743.4 mV, μ = 0.2877) at tt and slow_cold, and 193 for its reading at 70 C (63.61 mV, 662.2 mV, μ = 0.3656) at fast_hot, with the integrator states within 0.25 V of VCM. The whole channel with the converter, from a precharged filter at tt and 27 C, sampled 55.20 mV and 712.5 mV and returned 167 where the ideal loop gives 168 (μ = 0.3173, 0.3173 × 528 = 167.6). Converting, the channel and converter draw 33.11 µA from VDD and 1.8 nA from VDDD, against the mode's budget of 34.5 µA; in channel mode they draw 30.74 µA after VDD rises from 0 V with VDDD at 0 V and the logic's pins at 0 V, and 30.79 µA with VDDD present. The logic's own VDDD current is not simulated (d_cosim draws none). Both planted faults of the mode are caught in the run's fault check: the swapped comparator inputs (tests/faults/swapped_comparator.patch) fail conv_code_hot, and the second accumulator adding the bit (tests/faults/acc2_adds_bit.patch) fails logic_failures.

Outside CI, the comparator bench (`make bench BENCH=comparator`) reads decisions within 3.2 ns at tt, 5.0 ns at slow_cold and 2.6 ns at fast_hot of the fall of P2E for 1 to 500 mV of either sign, against 10 ns, with 0.03 to 0.06 µA of supply current (the CI run of commit d0bb1eb, which still ran it), and doc/crossings.rst gives it and the level shifters at the worst pairs of supplies. The conv bench's runs take about 5 minutes against the 4 minutes of a bench that a fault reruns, and each corner converts one end of the range; both are listed in signoff/pending.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, from the repository's root:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, draws and extracts both analog cores, and runs the channel at the typical corner at 0, 17.5, 35, 52.5 and 70 C side by side, one 20-cycle transient each, printing OUT and the nominal reading at each temperature |
| `make test` | installs the Python packages, runs the unit tests, draws both analog cores and runs the project's LU.b and wide-metal spacing scripts on them and its matching script on the PTAT core, compiles the converter logic, then `signoff run` whole on signoff/filter_core.toml, signoff/ptat_core.toml and signoff/talus.toml, then prints signoff/pending |

The project needs these tools on the machine: ngspice 45 with its XSPICE code models and d_cosim's Icarus library (ivlng), Icarus Verilog 13, the IHP SG13G2 kit under `PDK_ROOT` (`/opt/pdk` by default), Python 3 with the klayout module (its other packages, gdstk among them, are listed in requirements.txt and installed by make), Magic and Netgen for signoff's extraction and LVS, and `signoff`, the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. signoff runs at most six benches of signoff/talus.toml side by side (`JOBS` in the Makefile), because more transients at once slow each other down on this machine's cores, and the two drawn cores' configurations run beside it on two cores each, their reports printed after the channel's.

One bench at one corner while designing: `make bench BENCH=loop CORNER=slow_cold`. `make rtl` compiles the converter logic for d_cosim into build/rtl/, which every converter deck loads. `make gds` writes build/gds/filter_core.gds and build/gds/ptat_core.gds, which are never committed, and `make extract` writes Magic's netlists of both with identical fingers merged (build/merged/), which every bench of signoff/talus.toml simulates. `make crossings` runs the shortest bench of each block and one channel transient at the corner crossings of doc/crossings.rst. The gm/ID tables in sizing/ are regenerated by `make tables`, `make plots` runs the settle bench at tt and draws doc/channel_tt.png from it (it installs matplotlib, which nothing else uses), and `make layout-plot` draws doc/filter_core_layout.png and doc/ptat_core_layout.png from the GDS.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | one supply for every block |
| VSS | ground | 0 V | substrate and ground |
| EN | input | VDD logic | high runs the channel; low powers it down and resets the filter |
| CLK | input | VDD logic | 100 kHz, 50 % duty |
| VCM | input | 0.8 V | analog ground of the filter, through 1 kΩ |
| OUT | output | VCM + ΔVBE | drives C_L = 80 pF on chip and the next stage, a sampling switch and 2 pF released at the end of P1; read 10 ns ahead of the fall of P1E |

The reading is T = (V(OUT) − V(VCM))/((k/q)·ln 8) − 273.15 C. It reads several degrees high before trim, because the npn13G2 card has NF = 1.018 with TNF = 1.5e-4/K. The trimmed reading is the straight line through the readings at 0 C and 70 C.

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file: ptat_core, ota, sc_network, filter_core, phase_gen, output_load, the top level talus_channel, and next_stage, the following stage's sampler that every channel bench puts on OUT; the converter's conv_network, conv_ota, conv_bias, comparator, level_down, level_up and vddd_detect, their assembly converter, and talus_converter, the channel with the converter in place of the next stage |
| rtl/ | conv_logic.sv, the converter's control and decimator, and conv_logic_cosim.sv, its wrapper with one input and one output vector for d_cosim |
| layout/ | filter_core.py and ptat_core.py, the gdstk scripts that draw the two analog cores from the kit's PCells and, for the npn13G2, the kit's fixed cell |
| benches/ | the ngspice decks of the benches, conv_logic_cosim.spice the logic with its bridges at VDDD levels for the converter's decks; channel_fixture.spice, the channel with its sources that the channel, channel_point and clock decks and the model bench share; and clock_pwl.spice, its clock, written by scripts/clock_pwl.py |
| talus/ | measurement code: reading and trim, P1 sampling and extrapolation, start-up, loop gain by double injection, the Bode inspection, the noise bench, the model of error and noise (model.py) and the model bench that compares it with the transistors, the converter's ideal loop (conv_loop.py), the posts of its benches and the logic bench |
| scripts/ | the LU.b, wide-metal spacing and matching scripts, the plot and datasheet scripts, merge_fingers.py (identical extracted fingers written once with m), clock_pwl.py (the channel decks' clock) and crossings_config.py (the crossings' configuration) |
| sizing/ | the gm/ID sweep and the tables it writes |
| signoff/ | the three configurations, their locked limits and the pending list |
| doc/ | design review, design notes, the crossings table and plots |
| tests/ | unit tests; cases/ holds the inputs written here (the logic bench's cases are written by scripts/conv_cases.py from the ideal loop), logic/ the Icarus benches of conv_logic, faults/ the planted faults |
