# talus-therm

talus-therm is a bipolar temperature-sensing channel in IHP SG13G2 for a medical wearable patch. A self-biased PTAT core on npn13G2 produces ΔVBE at a 1:8 emitter ratio, a bottom-plate switched-capacitor first-order low-pass samples it and delivers it at OUT referred to VCM, and a transistor-level phase generator clocks the filter from a 100 kHz bench clock. Every block is sg13_hv on one 2.7 to 3.6 V supply. The output, read through the nominal slope (k/q)·ln 8 = 179.2 µV/K and trimmed at 0 C and 70 C, follows die temperature within the specification's ±1.5 C.

The filter is the low-pass of Fig. 5 of Enz, Krummenacher and Boukhayma, "Simple Thermal Noise Estimation of OTA-based Switched-capacitor Filters", with α1 = α2 = 0.2 (C1 = C2 = 20 pF, C = 100 pF). Its thermal noise is designed with the Bode theorem extended to OTA-based circuits (Section III of that paper), and the noise bench checks the inspection of every switched capacitor against .noise runs with the switches held in each phase.

```
            +-----------+  VBE1, VBE2  +---------------------------------------+
   EN ----->| ptat_core |------------->| filter_core                           |
            |  Q1, 8xQ2 |  IBIAS       |  sc_network: C1, C2, C, S1..S8, reset |---+--- OUT
            +-----------+------------->|  ota: folded cascode, PMOS input      |   |
                                       +---------------------------------------+   = C_L 80 pF
   CLK ---->+-----------+  P1 P1E P2 P2E RST         ^                             |
   EN ----->| phase_gen |----------------------------+                    VCM --> (filter ground)
            +-----------+
```

## Results

The filter core is drawn (doc/filter_core_layout.png, 290,239 µm² with 119,771 µm² of MIM) and signs off on its own configuration, signoff/filter_core.toml: zero DRC errors, an LVS match, and the phase margin row on the extracted core, SIGNOFF PASS. Every bench of signoff/talus.toml simulates that extracted filter core, with the PTAT core and the phase generator as schematics. The figures below are printed by `signoff run signoff/talus.toml` as `.ci/run` calls it, in a timed run of `.ci/run` on a clean clone of commit 9f3247f with an empty HOME on an 8-core machine of the project's kind, which took 1,354 s (122 core-minutes). That run ended SIGNOFF FAIL on the clock row, which is in signoff/pending, and on the pending row of the model, which nothing failed under and which is now removed; with only the clock row open the configuration ends SIGNOFF OPEN. Rows marked extracted ran on Magic's extraction of the filter core with identical fingers merged (scripts/merge_fingers.py).

| Row | Limit | tt (3.3 V, 27 C) | slow_cold (ss, 2.7 V, 0 C) | fast_hot (ff, 3.6 V, 70 C) | State |
|---|---|---|---|---|---|
| error_tt, error: error after two-point trim, 0 to 70 C (extracted) | at most 1.5 C | 0.197 C | 0.191 C | 0.200 C | met |
| error_mismatch: same, 30 mismatch samples at tt (extracted) | at most 1.5 C | 0.164 to 0.235 C | not run (tt only) | not run (tt only) | met |
| noise: output noise at 70 C, Bode estimate on extracted parameters | at most 0.1 C | 0.0872 C | 0.0857 C | 0.0889 C | met |
| bode_phase1: phase 1 .noise against the Bode value, worst of C1, C2 and the sampling capacitor, 70 C (extracted) | at most 20 % | 1.33 % | 1.81 % | 1.10 % | met |
| bode_phase2: phase 2 .noise against the Bode value, 70 C (extracted) | at most 20 % | 1.49 % | 1.92 % | 1.21 % | met |
| supply: sensitivity, 2.7 to 3.6 V (extracted) | at most 0.5 C/V | 0.298 C/V | 0.412 C/V | 0.219 C/V | met |
| idd: supply current at 3.3 V (extracted) | at most 35 µA | 24.78 µA | not run (tt only) | not run (tt only) | met |
| core_startup: PTAT core start from EN, phases idle (extracted load) | at most 1000 µs | 15.3 µs | 16.3 µs | 17.1 µs | met |
| settle: OUT within 0.1 C of final after EN (extracted) | at most 1000 µs | 473 µs | 471 µs | 475 µs | met |
| phase_margin: OTA in the transfer phase, real load (extracted) | at least 60° | 92.8° | 93.6° | 92.2° | met |
| phases: sequence violations (extracted load) | 0 | 0 | 0 | 0 | met |
| clock: reading shift for ±10 % of clock, a row of the project's own (extracted) | at most 0.1 C | 0.43 C | 0.61 C | 0.35 C | missed, in signoff/pending |
| model: model against transistors before trim, at 0 and 70 C (extracted) | at most 0.5 C | 0.024 C | 0.143 C | 0.016 C | met |
| error_stretch, error_mismatch_stretch (stretch, gate nothing) | at most 0.75 C | 0.197 C; 0.164 to 0.235 C | 0.191 C | 0.200 C | met |
| noise_stretch (stretch, gates nothing) | at most 0.05 C | 0.0872 C | 0.0857 C | 0.0889 C | missed |

Other figures of the same run: OUT − VCM reads 49.558 mV at 0 C and 62.974 mV at 70 C at tt, 8.3 C high before trim (the npn13G2 card's emission coefficient, below); the OTA has 85.3 dB of DC gain and a unity-gain frequency of 241 kHz in the transfer phase at tt; the phase generator's non-overlap gap is 21.3 ns at tt (18.0 ns at fast_hot, 25.9 ns at slow_cold), with the early phases leading by 7.4 ns. The planted faults (dead start-up leg, lost non-overlap, short emitter, missing substrate ties) are caught (the short emitter moves the model row to 22.7 to 22.9 C), and the project's LU.b and wide-metal spacing scripts find no violation in the filter core. The corner crossings are in doc/crossings.rst.

In the same run a channel bench run took 659 to 690 s at a corner against the 12-minute budget (12.3 to 12.9 minutes in the run of commit 1320081, on Magic's netlist with every finger a device), the model bench 163 to 174 s, and the short-emitter fault's reruns of the model bench 133 to 141 s a corner on two cores; doc/design_review.rst lists every bench. The datasheet, doc/datasheet.rst, is drawn from this run. The clock row is open with four recorded attempts (doc/design_notes.rst, "Reading follows the clock period").

doc/channel_tt.png is drawn by `make plots` from the settle bench at tt of the CI run of commit eabbef1, on the first schematic: the non-overlapping phases at the sixth P1 after EN, the core's start and OUT settling from reset.

![Whole channel at tt](doc/channel_tt.png)

![Filter core layout](doc/filter_core_layout.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, from the repository's root:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, draws the filter core, and runs the channel at the typical corner at 0, 17.5, 35, 52.5 and 70 C side by side, one 20-cycle transient each, printing OUT and the nominal reading at each temperature |
| `make test` | installs the Python packages, runs the unit tests, draws the filter core and runs the project's LU.b and wide-metal spacing scripts on it, then `signoff run` whole on signoff/filter_core.toml and signoff/talus.toml, then prints signoff/pending |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (`/opt/pdk` by default), Python 3 with the klayout module (its other packages, gdstk among them, are listed in requirements.txt and installed by make), Magic and Netgen for signoff's extraction and LVS, and `signoff`, the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. signoff runs at most six benches side by side (`JOBS` in the Makefile), because more transients at once slow each other down on this machine's cores.

One bench at one corner while designing: `make bench BENCH=loop CORNER=slow_cold`. `make gds` writes build/gds/filter_core.gds, which is never committed, and every bench of signoff/talus.toml simulates the filter core extracted from it. The gm/ID tables in sizing/ are regenerated by `make tables`, `make plots` runs the settle bench at tt and draws doc/channel_tt.png from it (it installs matplotlib, which nothing else uses), and `make layout-plot` draws doc/filter_core_layout.png from the GDS.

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
| circuits/ | one subcircuit a file: ptat_core, ota, sc_network, filter_core, phase_gen, output_load, the top level talus_channel, and next_stage, the following stage's sampler that every bench puts on OUT |
| layout/ | filter_core.py, the gdstk script that draws the filter core from the kit's PCells |
| benches/ | the ngspice decks of the benches; channel_fixture.spice, the channel with its sources that the channel, channel_point and clock decks and the model bench share; and clock_pwl.spice, its clock, written by scripts/clock_pwl.py |
| talus/ | measurement code: reading and trim, P1 sampling and extrapolation, start-up, loop gain by double injection, the Bode inspection, the noise bench, the model of error and noise (model.py) and the model bench that compares it with the transistors |
| scripts/ | the LU.b and wide-metal spacing scripts, the plot and datasheet scripts, merge_fingers.py (identical extracted fingers written once with m) and clock_pwl.py (the channel decks' clock) |
| sizing/ | the gm/ID sweep and the tables it writes |
| signoff/ | the two configurations, their locked limits and the pending list |
| doc/ | design review, design notes, the crossings table and plots |
| tests/ | unit tests; cases/ holds the inputs written here and the generator of the rule scripts' GDS cases, faults/ the planted faults |
