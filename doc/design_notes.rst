Design notes
============

Each note is a failure met while the first schematic of the channel was built, with its cause and its fix. Runs are named by bench and corner as `signoff sim signoff/talus.toml BENCH --corner CORNER` gives them.

PTAT core
---------

Self-heating at zero current
   With the npn13G2 self-heating network on (selft = 1) the thermal node went to NaN at zero current and the first operating point of the core bench failed at every corner. The core dissipates about 2 µW, a rise of a few mK, so self-heating is turned off on the nine bipolar instances.

Self-heating on the extracted core
   Magic writes the npn13G2 units with no selft, so the extracted core first ran with the kit's default, self-heating on, while its schematic has it off. The channel bench at tt then read OUT − VCM 49 µV lower at 0 C and 56 µV lower at 70 C than with self-heating off (50.003 against 50.052 mV, 63.559 against 63.615 mV), 0.27 to 0.31 C before trim, and 0.2034 C against 0.2017 C after it. At the 6 µA core Q1 dissipates about 4 µW against a kit thermal resistance near 11 K/mW, so Q1 runs about 0.05 K warmer than the Q2 units, which is a larger rise than the note above gives for the first core. No operating point failed with it on. scripts/merge_fingers.py now writes selft=0 on the extracted units, as on the schematic and on the model bench's npn fixture, so that the extraction, the schematic and the model simulate the same device; the offset that self-heating would add is nearly constant over 0 to 70 C and is taken out by the two-point trim, as the 0.002 C above shows.

Cascode headroom at fast_hot
   The first sizing left the mirror cascodes 0.14 V beyond saturation at fast_hot and 2.7 V. The mirror devices moved to gm/ID 6 and the drop across the cascode bias resistor fell from 0.33 V to 0.25 V, giving at least 0.20 V at every corner.

Start-up collapse at slow_cold with the real load
   The discharge device of the start-up leg sensed the NMOS gate line, which the injection itself charged within 20 ns, and the fast rise of that line pushed the cascode gate above VDD through the gate-drain capacitance of the NMOS pair. The core sank to nA. The discharge device now senses VBE1 and the injection pulls the cascode gate directly.

Mirror clamp opened by a slow EN
   An EN held below VDD left the mirror clamp partly on. The clamp is driven from the core's own buffered EN.

Dead core at an operating point
   The first start-up leg acted only on the EN edge, so the zero-current state remained a DC solution. The whole-channel operating point with EN high landed on it (VBE1 at 0.13 V), and a core that dropped out would not restart while EN stayed high.

IBIAS dips at the phase edges
   C1 moves about 1 pC onto VBE1 at each phase change, and the self-biased loop followed it: IBIAS fell 46 % at the start of P1 and 31 % at the start of P2, recovering in about 2 µs, so the OTA's Gm dipped during the settling of every phase.

Start-up row blind to the start-up leg
   The core bench ran with CLK running, so the first P1 tied C1, reset to VCM, to VBE1 and started the core whether or not its start-up leg worked, and the start-up was read on a 5 µs grid (20.897 µs at all three corners). The core bench now holds CLK low, so the filter stays in reset with its switches as load on the VBE nodes, and reads ΔVBE continuously to 1 % of its final value: 15.27 µs at tt, 16.36 µs at slow_cold and 17.12 µs at fast_hot. With the start-up gate tied to enb the core stays off at every corner, drawing 0.3 nA or less 1.2 ms after EN, while ΔVBE creeps up to 31 to 40 mV. A ΔVBE floor alone therefore cannot tell a dead core, so the bench also requires at least 1 µA of core current and a ΔVBE that no longer moves.

Branch ratio from a fallback operating point
   The ratio runs of the core bench read the first point of a 2 ns transient. Newton's method, gmin stepping and source stepping failed at most corners, so the ratio came from ngspice's transient fallback. There the core had not settled (ratio 1.62 at slow_cold, 2.7 V), or RST and P2 were both high and the VCM source drove VBE2 through the reset switch of C1 and S2 (15.5 µA at ss, 70 C, passives wcs, core dead). At tt and at ss, 0 C, 2.7 V with passives bcs the fallback itself stopped with a time step too small, which voided the start-up row. Each ratio run is now a start-up of its own from zero supply, read 290 µs after EN: 1 − 8.6 ppm at 3.3 V and −12.1 ppm/V at tt, −11.2 ppm/V at slow_cold and −13.5 ppm/V at fast_hot (core bench at each corner).

Reading follows the clock period
   With the clock changed and nothing else, the settled output at tt read 54.769 mV at 90 kHz, 54.698 mV at 100 kHz and 54.620 mV at 110 kHz, and the clock bench (20 cycles at each clock) gave shifts of 0.43 C at tt, 0.61 C at slow_cold and 0.35 C at fast_hot. Waveforms of the last cycles at tt show the core's loop still recovering at the end of every phase. C1 pulls VBE1 down by 45 mV at the start of P1 and lifts VBE2 by 33 mV at the start of P2. With 15 pF and 5 pF on the mirror's gate lines, the mirror current fell from 2.90 to 2.77 µA after the P1 edge and had come back only to 2.87 µA when P1 ended, and the gate-line capacitors returned their recovery current through R, so Q2 carried 36 nA (1.2 %) more than Q1 at the end of P1. Of the 78 µV that the output moved between 100 and 110 kHz, 68 µV was in VBE1 − VBE2 at the two sample instants, while OUT moved less than 3 µV over the last microsecond of P1. The OTA is settled, and the node that does not settle is the core's loop.

   Three attempts on the row are recorded. With the gate-line decoupling removed, the loop recovers within 3 µs, the two branch currents agree within 0.3 nA at the end of each phase at tt, and the clock bench reads 0.016 C at tt, 0.085 C at slow_cold and 0.025 C at fast_hot, with the supply row at 0.138 C/V at tt. The decoupling also keeps the mirror's noise off the VBE nodes, though: the noise at 70 C rose to 0.093 to 0.096 C and bode_phase1 to 18.0 to 20.4 %, a miss of a binding row that was met, at slow_cold. With 3 pF and 1 pF on the gate lines, bode_phase1 read 8.3 % at slow_cold, and the 100 kHz clock run there stopped with a time step too small, so no shift was measured. With 5 pF on the NMOS gate line alone, bode_phase1 read 13 % and the reading moved by 0.51 C at slow_cold for 10 % of clock, because the capacitor slows the same loop. Every capacitor that filters the mirror's noise sits inside the loop that must recover within a phase, so the decoupling is kept and the clock row stands in signoff/pending. A diagnostic run at slow_cold without the decoupling and with an ideal current source in place of IBIAS (not a bench) gave a larger shift, so the IBIAS dips are not the cause of what is left there. A fourth attempt doubled the branch current (R of 9.5 kΩ, 5.9 µA a branch at tt), doubled the widths of the NMOS pair, the mirror and its cascodes, kept IBIAS at 1.5 µA, and cut the gate-line capacitors to about 1.9 pF and 0.6 pF. The mirror pole and the poles of the VBE nodes then move up together, so the loop recovers within a phase while the VBE nodes' noise temperature stays near that of the decoupled core. The clock bench read 0.016 C at tt, 0.063 C at slow_cold and 0.008 C at fast_hot, the noise 0.0895, 0.0882 and 0.0911 C, bode_phase1 4.8, 6.9 and 2.6 %, the supply row 0.165, 0.204 and 0.140 C/V, idd 31.0 µA at tt, and the channel bench 0.202 C at tt and 0.198 C at slow_cold. At fast_hot the channel transient at 52.5 C stopped at 155 µs with a time step too small in Q1, so the error row had no value there, and the attempt was not kept. With the same current and 3.75 pF and 1.25 pF on the gate lines, the clock bench read 0.103 C at slow_cold.

   The fourth attempt was taken up again once every transient bench had the piecewise-linear clock (note "Channel transients stopping after a clock edge"), on the drawn core (R of 9.6 kΩ, 5.9 µA a branch at tt, 1.9 pF and 0.6 pF on the gate lines) with both cores extracted. The clock bench read 0.017 C at tt, 0.066 C at slow_cold and 0.007 C at fast_hot, so the row is met at every corner, and every channel transient, fast_hot included, ran to the end (`signoff sim signoff/talus.toml clock` and `channel`, one corner each). Over the last microsecond of P2 in the last cycle at 110 kHz, VBE1 − VBE2 still moved by 0.050 C at tt and 0.101 C at slow_cold (core_drift_c), so the loop is not fully settled at slow_cold, but what it moves by is now mostly common to the three clock periods. The architecture gives the core 0.05 C of the row, which slow_cold misses by 0.016 C. Two more attempts shortened the gate-line capacitors with the layout redrawn to match (`signoff sim` of clock at tt and slow_cold and of noise at slow_cold and fast_hot in a copy of the tree): 1.3 pF and 0.4 pF read 0.063 C at slow_cold with the noise at 0.0916 C at fast_hot, and 0.65 pF and 0.2 pF read 0.064 C with the noise at 0.0924 C, over its budget of 0.092 C. The first still missed the core's budget and left the noise 0.0004 C inside its own, so neither was kept. The capacitors no longer set the slow_cold shift, and the core's budget stays in signoff/pending with its best figure.

Filter core and OTA
-------------------

Gm short at slow_cold
   With 13.5 µA of tail current the OTA gave 140 µS at slow_cold, where the PTAT bias falls to 0.81 of its typical value. The tail was raised to 15 µA and the bias legs cut to 0.3 µA, giving 156 µS.

Noise factor
   The folding mirror at gm/ID 6 and the output sources at gm/ID 11 gave γ = 2.3. Both moved to gm/ID 5, which gives γ = 2.08. Source degeneration does not help here, because a resistor that drops the same voltage is as noisy as the device it replaces.

Headroom at 2.7 V
   With gm/ID 5 on the PMOS sources the cascoded tail and the bias cascode lost their margin. Both cascodes were removed, and the offset's supply coefficient stayed at 0.45 µV/V.

Folding nodes too low
   The folding nodes sat at 0.37 V, leaving 0.09 V of margin on the folding mirror at slow_cold. The NMOS cascode bias device was shrunk to 0.3/20 µm, which puts the folding nodes at 0.45 to 0.57 V across the corners.

Switch charge did not cancel in pairs
   With S3 to S6 equal and no dummies, OUT moved 128 µV per volt of VDD at tt against a share of 32 µV/V. S4 and S6 open into the stiff virtual ground and return nearly all their channel charge to VG, while S3 and S5 leave part of theirs on the top plates, which sit behind the diode resistance of the core. Dummies of 0.6/0.45 µm driven by P2 were placed on the top plates of C1 and C2, never on VG, which brought the coefficient to about 11 µV/V at tt in a run with ideal phases.

Supply sensitivity of 27 C/V
   The first supply run at tt read OUT − VCM at 59.005 mV at 2.7 V and 63.363 mV at 3.6 V, 27 C/V against 0.5 C/V. The reading is taken as P1 falls, and S7, which tied the bottom plate of C2 to the VCM pin, was switching at that instant: its gate charge, which follows the phase swing and so VDD, kicked the VCM pin through its 1 kΩ source. S7 now empties C2 across its own plates. S5 has already opened when P1 falls, so the edge no longer reaches the VCM pin, and the top-plate dummy of C2 grew from 0.6 to 1 µm to take the top plate's share of the S7 charge. The next supply run at tt read 54.624 and 54.622 mV, 0.013 C/V, and OUT − VCM came down to the expected ΔVBE.

Mismatch draws across a reset
   ngspice draws the mismatch of a sample again on `reset`, so a supply comparison that reset the circuit compared two different chips. Supply steps inside one sample use `alter`.

Supply coefficient on the extracted core
   On the extracted filter core the supply bench reads 0.297 C/V at tt, 0.411 C/V at slow_cold and 0.218 C/V at fast_hot, against 0.012 C/V at tt on the first schematic with its estimated wire loads. The same bench on the schematic without wire loads reads −0.397 C/V at tt, so the coefficient moves by about 110 µV/V at OUT between two sets of parasitics and is set by how the early switches' charge divides at the top plates. The read point does not enter: read between 5 ns and 1 µs ahead of the fall of P1E, the tt figure stays at 0.297 C/V. The top-plate dummies were scaled once up and once down on the extracted core (D1 and D2 to 0.9 and 1.5 µm, then to 0.42 and 0.7 µm): the larger pair read 0.785 C/V at tt, and the smaller pair 0.666 C/V at slow_cold and 0.556 C/V at fast_hot while its tt run stopped with a time step too small in Q1. Neither was kept, and the dummies stay at 0.6 and 1 µm.

   With the 6 µA core drawn and both cores extracted, the supply bench reads 0.162 C/V at tt, 0.202 C/V at slow_cold and 0.136 C/V at fast_hot (one run a corner), within the architecture's 0.25 C/V at every corner. The dummies and the read point are as above; the core's branch current, its widths and its extraction changed between the two sets of figures, and which of these moved the coefficient was not measured.

Converter
---------

Capacitor ratio from the plan's VBE slope
   The plan set α near 10 from a VBE1 slope of about −1.8 mV/K. The alpha bench (a DC temperature sweep of the extracted core with the filter core held) reads dVBE1/dT = −1.160 mV/K and d(ΔVBE)/dT = 193.8 µV/K at 35 C at tt, so VBE1 + α·ΔVBE is flat at α = 5.99 (5.89 at slow_cold, 6.05 at fast_hot). The npn13G2 card's VBE of 703 mV at 5.9 µA and 35 C extrapolates to about 1.06 V at 0 K, not the 1.2 V that a slope of −1.8 mV/K assumes. α is therefore six units to one. The unit is 1/3 pF rather than 0.2 pF, so that α·C_u stays the 2 pF that the channel's rows put on OUT, and μ runs from 0.29 at 0 C to 0.37 at 70 C rather than 0.40 to 0.50. The conv bench converts at both ends of that range.

Converter readings taken at the kick of P1E
   The first conv runs read the sampled OUT − VCM at the fall of P1E through half the supply, and found 64.25 mV where the bench's source gives 50.05 mV, so the ideal loop on those samples gave 182 against the circuit's 152 at tt. The fall of P1E kicks VCM, which reaches the pin through 1 kΩ, and the circuit's 152 is the code of the source's own value (μ = 0.2877, 0.2877 × 528 = 151.9). The post now reads OUT, VCM and VBE1 10 ns ahead of that fall, as the channel's posts read OUT, and the ideal loop gives 152, 152 and 193 on the circuit's 152, 152 and 193 (conv at tt and slow_cold at 0 C, fast_hot at 70 C, hand runs of the committed deck). The integrator swing is likewise read at the end of each phase. The peak of V1 a few nanoseconds into each transfer, about 0.64 V from VCM, is printed apart as peak_v1_v.

Conversion run time
   A conversion at N = 32 is 33 clock cycles, and a conv run must stay under 4 minutes because the comparator fault reruns it. Each attempt below was timed on the first 8 cycles of the converter alone at tt (hand runs of the conv deck with `rusage`), the first two with first-cut level shifters in place of the committed ones. The first deck took far longer than the channel: ngspice cuts trtol to 1 in any deck with XSPICE devices, and xtrtol = 10 keeps the channel's value. The phase generator alone then sets about 1,400 time points a cycle at 3.4 ms a point with 816 equations, and the converter's 192 devices take the deck to 2,281 equations at about 13 ms a point, so the time a cycle follows the point count times the device count. The attempts: (1) the core as the converter's bias, gear, 27 s a cycle; (2) in place of the core a copy of its mirror, cascode and gate-line devices at the core's branch current, which the plan's converter alone allows, 17.8 s; (3) the same with chgtol = 1e-15, 16.1 s, or chgtol = 1e-16 and reltol = 2e-4, 17.6 s; (4) trapezoidal steps, which stopped with a time step too small in Q2 with the core in place and took 17 s without it; (5) trapezoidal steps damped by xmu = 0.3 with chgtol = 1e-15, 12.7 s. reltol = 1e-3, and 2e-4 with plain trapezoidal steps, stopped with a time step too small. With (2) and (5) and the conversion started at the first clock fall, a whole run took 6.0 to 6.2 minutes at the three corners, but once the integrators were started at VCM (below, "Operating point of the channel with the converter") the CI run of commit a48a8cd stopped with a time step too small at tt and slow_cold 190 µs into the record, as did xmu = 0.5. (6) Gear with chgtol = 1e-15 and the integrators started at VCM took 4.9 minutes for the whole run at tt (hand run of that CI run's deck), faster than (5) because the unbiased integrators no longer float before the conversion. The conv deck keeps (2) and (6), against its 4 minutes. The whole-channel decks conv_channel and idd keep the core and gear, because trapezoidal steps stopped in Q2 there even at tt, with chgtol = 1e-15 and, for idd, three cycles in each of its cases. The run time of the conv bench is listed in signoff/pending.

Operating point of the channel with the converter
   The conv_channel and idd decks failed their operating point in Q2 of the core (gmin stepping, source stepping and the transient operating point), while the channel's decks and the converter alone found theirs, and in the CI run of commit d0bb1eb the conv deck with the comparator fault planted failed its own at fast_hot, so the fault caught nothing. With CONV low the two integrator amplifiers are unbiased and their outputs float. The decks now give V1, VG1, V2 and VG2 the value of VCM through .ic, and each finds its operating point (hand runs of the three decks, the faulted one from that CI run).

Sampler plate after it was emptied to VCM
   Once the next stage empties its 2 pF to VCM in P2, two operating points of the CI run of commit d0bb1eb failed in Q2: the settle deck at tt (EN low, every phase low, the plate on two off switches) and the model bench's first held operating point at slow_cold (P2 held, the plate on its VCM switch), which fell back to a transient one. The same decks found their operating points with the plate given VCM as a first guess (.nodeset), and the model deck also with itl1 = 2000 (hand runs of the CI run's decks). The settle deck and the held netlist of the noise and model benches now carry the guess.

Up-shifter latch floating without VDDD
   The idd bench's channel-mode case with VDDD at 0 V started from an operating point at full supply and read 30.78 µA (CI run of commit c4ed450). From a VDD ramp the same case reads 79.03 µA at tt (idd bench, VDD from 0 V in 5 µs, VDDD at 0 V, CONV and RSTI at 0 V, five cycles from 60 µs, on the tree of commit 7b613f0 with the power-up case added). The input inverter of level_up runs on VDDD, so with VDDD missing both pull-downs are off and only the weak PMOS pair defines the latch, which can hold a node high but not low: a lone shifter came up with hp at VDD and hn at 1.91 V, and its output inverter drew 24.4 µA at tt (a scratch deck, VDD from 0 V in 5 µs); the level_shift deck's ramp set, with its new current reading, read 24.05 µA for both shifters at slow_cold on the same tree. A cross-coupled NMOS pair of the PMOS pair's size (0.3/2 µm) now holds the low node, so hn and hp sit at the rails with VDDD missing or late. The power-up case reads 30.74 µA and the row 33.11 µA (converting) at tt in the timed clean-clone .ci/run of commit dc62270, and the ramp set 0.13 nA at tt, 0.10 nA at slow_cold and 0.23 nA at fast_hot for both shifters. The up-shifter's worst delay rose from 3.23 to 3.62 ns at tt and from 4.21 to 4.57 ns at ss_cold_high (level_shift deck at the corners and crossings on the trees of commits d0bb1eb and dc62270, doc/crossings.rst). The lone shifter came up with hn at VDD and its output at 0 V at the three corners. In the waveform of the power-up channel (a copy of the idd deck at tt that writes its VDD current, OUT, CONVH and RSTIH), the current reads 30.69 to 30.75 µA in each cycle from 40 µs, while OUT is still rising from 0.827 V to 0.842 V over the judged window toward its settled value, and CONVH peaks at 95 mV only during the VDD ramp, before the core is biased, and stays under 0.31 mV after it. The steady set's operating point with the CONV shifter started high then failed at slow_cold (gmin stepping, source stepping and the transient operating point) and was found once the detector's Schmitt trigger was also given its state for a missing VDDD (ok low) in the .ic.

Power-up case beside d_cosim
   The idd bench's power-up case was first a second transient after alterparam and reset, with vddd set to 0 so that the logic's bridges drove 0 V. After the reset, d_cosim reported mismatched XSPICE/co-simulator input counts (6/0) and output counts (19/0), which signoff counts as a failed run. The case is now a second channel in the same transient, with supplies, EN, VCM and the logic's pins of its own and only the clock source shared, and the bench took 335 s at tt in the timed clean-clone .ci/run of commit dc62270 against 189 s in that of commit c4ed450.

Layout
------

Faults on the drawn core
   The short-emitter and dead start-up patches now edit layout/ptat_core.py with the schematic, and their build step (make extract) draws and extracts the faulted copy. Read once in such copies: with the short emitter, the merged extraction holds xq2h with its emitter on a net of its own, e2h, with 0.90 fF to VBE2 and 0.52 fF to VSS, and the other eight units on VSS; with the dead start-up leg, the 0.3/4 µm start-up device has its gate on enb (pb, enb, vss), where the working extraction has it on s. Both faulted extractions match their own patched schematics.

Rows placed over their own channels
   The first channel router counted a channel's tracks from pins that were already placed, so the row below each channel had no tracks and was drawn over them. Most amplifier nets merged, and LVS reported VDD with VSS, EN, VCM, IBIAS, OUT and VG on the substrate net, with 31 M1.b errors. The track count now comes from each row's device list before placement.

Input pair well ties
   With one well tie in the middle of the four central pair units, P+ in the tail well was more than 20 µm from a tie, and the kit deck reported LU.a twice. A well tie now follows every two units.

Loop bench on the extracted core
   The loop bench probed the gm of xfc.xota.xm1, which the extracted netlist does not have, so the phase margin row gave no value at any corner. The probe, which was only printed, was removed. The deck includes the PTAT core itself, because signoff/filter_core.toml lists the filter core alone.

Benches and measurement
-----------------------

Q2 units unnamed in the extraction
   The core bench and the noise bench read the branch ratio from the emitter currents of xq1 and xq2a to xq2h. Magic's extraction keeps Q1's name but writes the eight parallel Q2 units as X70 to X77, so the core bench stopped on a missing vector. scripts/merge_fingers.py now names the npn13G2 units whose collector is VBE2 xq2a to xq2h in the order Magic wrote them; only their sum is read. The PTAT core's own configuration signs off on the same merged netlist through its extracted key, which make extract leaves empty while it extracts.

Mismatch samples on another operating point
   With both cores extracted, the mismatch bench's operating point at 52.5 C landed on a state with 195 mV of ΔVBE and 1.97 V at OUT in one sample at tt (20,340 C after trim) and at slow_cold, and failed outright in one sample at fast_hot, while the same samples read normally at the other four temperatures. Each temperature was a fresh operating point of the self-biased core, found by gmin stepping. The bench now sweeps the temperature in one DC analysis, so each point starts from the last, and all 30 samples read 0.151 to 0.230 C at tt.

Transient time spent at the edges
   One 20-cycle channel transient at tt and 35 C took 150 s alone on one core: 42,731 time points, 2,117 a cycle, of which 1,211 were steps under 0.1 ns within the first 100 ns after the two clock edges and 200 were 20 ns steps set by the tran step in the quiet part. A run with ngspice's resource report gave 3.2 Newton iterations a point, 24 % of the points rejected, and 85 % of the time in device evaluation, so the cost follows the 164 PSP devices, which with their internal nodes make 1,332 unknowns. The step ceiling was raised to 100 ns and the truncation tolerance to trtol = 15, and the nine load devices became one nine-finger device: the same transient took about 95 s with 27,043 points, and its settled output moved by 1.5 µV at tt and 35 C and by 0.8 µV at slow_cold and 0 C. The trapezoidal method was twice as fast with 0.1 µV of change at tt and fast_hot, but stopped with a time step too small in Q1 at slow_cold and 0 C, and with xmu = 0.3 it ran but moved the output by 8 µV. A relative tolerance of 2e-4 or 3e-4 stopped likewise in Q1. chgtol = 1e-16 gave 12 % fewer points but only 3 % less time, and KLU 6 % less time, so neither was kept. trtol = 15 then stopped with a time step too small in Q1 in three runs (the supply bench at tt with smaller top-plate dummies, the clock bench at tt at 110 kHz, and the core bench with the dead start-up leg at slow_cold), and trtol = 10 ran all three to the end, so trtol = 10 is kept at about 10 % more time. Eight such transients side by side took about twice as long each as three or four. On the extracted filter core the transient takes 145 s alone and 167 s with four side by side.

Extracted fingers as separate devices
   Magic writes each finger of a multi-finger device as its own instance, so the extracted filter core held 128 MOS devices where its schematic has 41, the input pair alone as 64. A channel bench run then took 12.3 to 12.9 minutes at a corner against the 12-minute budget. scripts/merge_fingers.py writes fingers that share all four nets and every parameter once, with m set to their count, which the kit's model multiplies exactly, and leaves edge fingers with other areas and every parasitic capacitor as Magic wrote them: 128 fingers become 58 instances. The talus configuration signs off on that netlist through its extracted key, and netgen matches it to the schematic. One 20-cycle transient at tt and 35 C (`signoff sim signoff/talus.toml channel_point --corner tt --at temp=35`, two runs side by side) took 120 s against 171 s on Magic's netlist and read 56.228 mV against 56.229 mV (40.636 C against 40.643 C before trim). The filter-core configuration keeps Magic's own netlist for the loop bench. The kit divides threshold and mobility mismatch by the square root of m·W·L, so for those a merged instance draws as its fingers did together, but it draws its 3 nm width and length offsets once for all its fingers; the mismatch samples of the CI run of commit 9f3247f (0.164 to 0.235 C) are therefore new draws, not the samples of the run of commit 1320081 (0.177 to 0.258 C) moved.

Branch ratio under the switched load of C1
   Each cycle C1 carries C1·ΔVBE from VBE1 to VBE2, so at the sampling instants (the falls of P1E and P2E) the Q2 array carries 1.73 % (0 C) to 1.77 % (70 C) more current than Q1, against −9 ppm at the DC operating point. The sampled ΔVBE is 0.42 mV (0 C) to 0.54 mV (70 C) below the static one, 2.3 C to 3.0 C before trim (model bench at tt). A model fed with the static ratio misses by that much. The model bench reads the branch currents at the sampling instants from the channel runs, biases the npn fixture at those currents, and takes the switch charge from a channel run whose filter inputs are both on VBE1. It then read 0.024 C at tt (`signoff sim signoff/talus.toml model --corner tt`, 163 s).

Channel transients stopping after a clock edge
   In the CI run of commit d9ed1d4 the channel bench at fast_hot stopped at 52.5 C, 155 µs, with a time step too small in Q1, and the same bench outside CI stopped at the same point (`signoff sim signoff/talus.toml channel --corner fast_hot`, and channel_point at 52.5 C). With Newton's current tolerance raised to 10 pA (abstol = 1e-11) that run went through and moved the trimmed error by less than 0.001 C at tt and slow_cold, but the fast_hot bench then stopped at 70 C, 175 µs, and the model bench's 0 C transient at tt at 155 µs, so it was not kept. Every such stop came at the first step after a rising clock edge. Written with 17 digits, the last time point accepted before the stop at 155 µs was 1.5499999999999997e-04: the pulse source computes its corners from its delay and period each cycle. The channel decks now take the clock from benches/clock_pwl.spice, a piecewise-linear source with the same corners, each one number evaluated once from the period (scripts/clock_pwl.py, with a test that its corners are the pulse's at 90, 100 and 110 kHz). The 52.5 C run at fast_hot then ran to the end. The time-step control of ngspice at these edges was not traced in its source, so that the pulse's arithmetic is the cause is not shown. In the CI run of commit 9f3247f every channel, clock and model transient ran to the end at all three corners, the trimmed error read 0.19686, 0.19097 and 0.19967 C, against 0.19683 and 0.19091 C with the pulse clock at tt and slow_cold outside CI, and the fast_hot row has its first figure since the merged extraction.

Open emitter stopping the model bench
   With the short-emitter fault planted, the model bench at slow_cold stopped in the CI run of commit d9ed1d4: the operating point of the 70 C channel run failed gmin and source stepping, and ngspice's transient fallback put VBE2 above VBE1 (0.632 against 0.589 V), which the bench refuses. The fault check counted an error, not a failed row. A plain operating point of the same deck converges, but at tt the plain operating point of the working channel failed at 35 C. The bench now runs its held operating points first (a few seconds) and starts each channel run's core from their voltages at the same temperature through .nodeset. The faulted bench then read model_error_c = 22.9 C at slow_cold, and the working one 0.0237 C at tt against 0.0238 C before (`signoff sim signoff/talus.toml model`, one corner each). With the drawn core, the timed CI run of commit 9fe1563 found the faulted held operating points failing in turn: gmin and source stepping failed at 35 C at slow_cold, and the transient fallback stopped at fast_hot, so the fault check again counted errors. The held operating points now run one temperature a deck, each started from the core voltages of the temperature before through .nodeset. In a faulted copy the bench then read 22.75 C at slow_cold and 22.66 C at fast_hot, and the working bench's figures moved by less than 0.00001 C at all three corners.

Model bench on two cores
   The fault check reruns the model bench at each corner on two cores. With loaded runs at 17.5, 35 and 52.5 C and joined runs at all five temperatures it used 7.2 CPU-minutes at tt and took 3 min 42 s on two cores, against 4 minutes. Those runs gave, at tt, branch ratios within 3.5 ppm of the straight line between 0 and 70 C (12 ppm at slow_cold, the faulted run), branch currents within 0.05 % of it, and switch charges within 0.0057 fC (0.3 µV at OUT). The bench now takes the loaded core and the joined output at 0 and 70 C only, from the two reference transients and two joined runs, and takes the three temperatures between on the straight line. model_error_c compares the readings at 0 and 70 C, where nothing is interpolated. It then used 5.0 to 5.4 CPU-minutes a corner.

Model above the transistors at slow_cold
   In the CI run of commit 9f3247f the model read 0.024 C above the transistors at tt and 0.016 C at fast_hot, but 0.100 C (0 C) and 0.143 C (70 C) above them at slow_cold. With the 6 µA core and both cores extracted the model bench read 0.068 and 0.089 C at tt, 0.102 and 0.127 C at slow_cold (18.2 and 22.8 µV at OUT) and 0.095 C at fast_hot. Copies of the model bench's own channel decks at slow_cold, with probes added, split OUT − VCM at the read into the voltage that C1 carries across its two edges, VG − VCM at the end of P2 and at the read, the drift of VCM, and the rest, and compared each with the joined-input run. The four wiring capacitors of the extraction between the plates of C1 and C2 (28.3 fF across C1, 29.4 fF across C2, 5.0 fF from C1's lower plate to C2's upper one and 11.7 fF from C1's upper plate to C2's lower one) made the rest: they raise C1 by 33 fF and C2 by 41 fF, a ratio 351 ppm below one at slow_cold, which the model, taking C1 and C2 from the MIM units alone, did not carry. Removing only those four capacitors from the probe decks raised OUT by 17.64 µV at 0 C and 22.36 µV at 70 C, against 17.58 and 22.35 µV from the capacitances, and left the model 0.61 and 0.41 µV above the transistors. The other candidates were measured small or cancelling at slow_cold: the VBE nodes moving under C1 (−3.1 µV), VG at the end of P2 and at the read (+13.4 and −9.3 µV, with the model's finite-gain term −2.2 µV) and VCM (0.2 µV). The model now takes C1 and C2 as the charge transfer sees them, each MIM group with the wiring capacitance from its moving plate to the summing side (talus.noise_bench.transfer_capacitances), 35.8 fF for C1 and 43.7 fF for C2, and the model bench then read 0.002 C at slow_cold, −0.042 and −0.051 C at tt and −0.054 and −0.060 C at fast_hot (0 and 70 C). At tt and 0 C the probe decks without the four capacitors put the model 7.3 µV (0.041 C) below the transistors, from C1's charge taken while the VBE nodes move (−4.1 µV), VG at the end of P2 (+3.7 µV) and at the read (−5.3 µV) against the held offset, and the finite-gain term (−2.2 µV); the model takes the OTA's offset from a held operating point, so it does not carry VG's settling within the phase. fast_hot was not probed. The row is met with 0.44 C to spare.

Supply and clock benches from a precharge at the corner's temperature
   The supply and clock benches precharge the filter at the expected output at the corner's own temperature and extrapolate after ten cycles. At the three corners the supply figure then moved by less than 0.001 C/V from the 20-cycle runs (0.2975, 0.4109 and 0.2187 C/V against 0.2972, 0.4108 and 0.2182 C/V).

VCM kicked at the fall of P1E
   Read where P1E falls through half the supply, OUT − VCM carried a 15 mV glitch: S3 and S5 put their channel charge on VCM as they open, and VCM dipped from 800.00 to 784.73 mV within 0.4 ns (settle bench at tt, 800 µs), because it is fed through 1 kΩ and held mainly by the input pair's gate. The clock edge that ends P1 already moves OUT by 130 µV and VCM by 60 µV about 2.5 ns before P1E falls, through the supply and the gate of the OTA. OUT is therefore read 10 ns ahead of the fall of P1E, before the clock edge at every corner, and the settle bench read 54.681 mV there at tt against 69.4 mV at the fall itself.

Repeated time point
   The settle bench at fast_hot in a full signoff run stopped its post with 'time does not increase': ngspice had written the point at 200.01 µs twice, with the same values. The posts now drop a repeated time point and still fail where time falls.

Dead core stopping the simulator
   With the dead start-up leg planted, the core bench at slow_cold stopped with a time step too small in Q1 at the enable edge (10.0037 µs), so the fault check saw a crash and not a failed row. The core bench now runs at the default truncation tolerance (trtol = 7), where the dead core reads as not started at every corner and the working core is unchanged.



Whole-channel transient at tt
   Read from the settle bench at tt of the CI run of commit eabbef1 (settle.dat and settle_waves.dat; EN rises at 12.0 µs). The waveforms read were P1, P1E, P2, P2E, RST, VBE1, VBE2, OUT − VCM and EN. RST falls and the first P1 rises at 15.0 µs. The phases then run in order P1E and P1, gap, P2E and P2, gap: P1 falls at 20.012 µs and P2 rises at 20.033 µs, a gap of 21.7 ns, and P1E falls 7.4 ns before P1 (P2E 7.4 ns before P2 at 25.0 µs). VBE1 and VBE2 stay below 25 mV until the first P1; the reset left C1 at VCM, so the first P1 lifts VBE1 to 0.74 V and the first P2 lifts VBE2 to 0.60 V, and from there the core settles: ΔVBE reads 50.8 mV at 25 µs, 54.6 mV at 40 µs and 54.82 mV from 60 µs on. That the core also starts alone is shown by the core bench (15.3 µs at tt with CLK held and the filter in reset) and by the 40 µs run with CLK held low (note "Floating plates in reset"). OUT − VCM reads −0.18 mV at the first P1 sample, rises with the filter pole and settles to 54.623 mV, within 0.1 C from 468 µs after EN; that is VCM + ΔVBE to within 0.20 mV of the 54.82 mV read across the VBE nodes, an offset that the two-point trim takes out with the slope.

Supply current waveform at tt
   The idd bench prints only its average, so its tt deck from the CI run of commit 4f0b49d was run once more with one line added that writes i(vsup) and V(OUT) (a copy, not a signoff bench). The current is about 24 µA between clock edges, with spikes up to 1.02 mA at the phase edges. Averaged over 25 µs windows from 5 µs to 205 µs, it reads 24.64 to 24.75 µA, so the 24.66 µA read over the last five cycles is settled. OUT stayed at 854.6 mV, VCM + ΔVBE, through the record.

Floating VG in the phase-held benches
   With the switches held in a phase, VG has no DC path and the operating point of the loop, noise and mismatch benches is undefined. An inductor from OUT to VG sets it and is open at every analysis frequency.

Floating plates in reset
   Once S7 emptied C2 across its plates, every plate of C1 and C2 was held only by open switches while EN was low. The operating points of the settle and phase benches at full supply then failed (NaN on every node in the settle bench), and the first P1 after EN found whatever charge the plates had kept. Four reset switches of 0.3/0.45 µm now tie the four plates to VCM while RST is high. A 40 µs start-up run at tt (the settle deck cut short, not a signoff bench) then found its operating point at full supply; with CLK held low the core ran 4 µs after EN, so it starts on its own leg.

Gm of the OTA block run read 12 µS
   The first block run for Gm left the inverting input floating at AC, so its gate followed the tail through the input capacitance and the pair saw almost no differential signal. The inverting input is now held at AC ground by a large capacitor, with the operating point still set through the inductor.

Noise temperature of the VBE nodes is not white
   The core's noise temperature at the VBE nodes falls between 0.1 and 5 MHz. Taken at a fixed 300 kHz it overstated the phase 2 noise on C1, and bode_error_phase2_pct read 19 % at fast_hot. The noise bench then read each node's noise temperature at the pole that the node and its switch form with C1, and the error fell to 6 %, with the first core, whose noise was nearly white.

Coloured core noise after the gate lines were decoupled
   With 15 pF and 5 pF on the mirror's gate lines the core's noise at the VBE nodes became strongly coloured: a noise temperature of 27 (VBE1) and 122 (VBE2) at 1 kHz, falling to 0.7 above 250 kHz (noise bench, tt, 70 C). Read at the branch pole, the temperature missed the low-frequency part, and the bode rows read 31 % (phase 1) and 49 % (phase 2) at tt. The bench now sweeps each node from 1 kHz to 1 GHz and enters it at the mean of its resistance and of its noise over the band of its branch pole.

Noise sources read at a false operating point
   The VBE nodes were first read with every switch open. The plates of C1 and C2 then float, the operating point fell back to a transient one, and the core was caught with its gate lines still charging: the PMOS mirror carried 2.42 µA and the NMOS pair 2.74 µA, and ΔVBE read 59.6 mV instead of 63.5 mV at 70 C, with twice the low-frequency noise of the running core. Each node is now read while the filter is held in the other phase (VBE1 in P2, VBE2 in P1), where the loop through the OUT-to-VG inductor gives a true operating point, and the bench fails when the two branch currents differ by more than 0.1 %.

Phase 2 inspection took the amplifier with C1's lower plate floating
   With the sources read at equilibrium, bode_error_phase1_pct read 5.7 to 6.8 % at the three corners and bode_error_phase2_pct read 42.4 % at tt, 45.9 % at slow_cold and 39.0 % at fast_hot. The cause first given, the amplifier's flicker noise, was wrong. The per-source breakdown of the P2 run at tt (`noise` with a summary point and `print all`) puts 4.2 µV of flicker in the 15.7 µV on C1, and the white part alone (15.2 µV) was still 32 % above the 13.2 µV estimate in variance. The amplifier puts 8.2 µV of white noise on C1 in P2, and the inspection gave it almost nothing. Each excess conductance was taken with only the plain ones shorted, so the OTA's term saw the VBE2 branch open and C1's lower plate floating. That branch forms a pole of 953 kHz with C1, faster than the loop (240 kHz), so in the OTA's band it is nearer a short. Every conductance of a phase is now taken in order of its short-circuit time constant, with the faster ones shorted and the slower ones open, as C'∞ does in Eq. 10. The comparison is of white noise with white noise, in variance, and the VCM source has its own term through the OTA's non-inverting input. bode_error_phase2_pct then reads 2.4 % at tt, 2.8 % at slow_cold and 2.3 % at fast_hot (noise bench, schematic without wire loads, one corner at a time). The three earlier attempts on this row were the temperature at the branch pole (49 % at tt), band means from sources read at the false operating point above (23 % at tt, not a valid figure) and band means from sources at equilibrium (46 % at worst). This is the fourth.

   The rule has a known limit. Conductances in series within one mode are not split by resistance, and the slower one takes the whole share. At tt an exact solution of the same network gives the OTA 8.5 µV on C1 in P2, against 9.1 µV by the rule and 8.2 µV in .noise, and gives the VBE2 branch and S4 11.3 and 4.5 µV against 11.7 and 1.5 µV by the rule. The total agrees with .noise to 0.3 %, partly because the two errors offset.

Direct noise read with a bare capacitor on OUT
   The noise row took the direct term as the estimate at OUT in P1 (10.97 µV at tt and 70 C), while .noise at OUT read 27.2 µV. 73 % of that variance was the gate resistance of the load capacitors, which reached OUT at GHz frequencies because the 2 pF of the next stage sat on OUT as a bare capacitor. The next stage is now simulated as a sampling switch and 2 pF released at the end of P1 (circuits/next_stage.spice) in every bench. The direct term is what that sampler takes from OUT without its own switch and capacitor. The inspection carries the sampling capacitor, the MIM series resistors and the load's series resistance. The load's channel adds induced gate noise that has no resistance in the model, so the load enters at 2 to 10 times T over the sampler's band, in series with the sampler. The VCM source reaches OUT through the OTA's non-inverting input and enters at Gm·R_VCM beside γ. At tt the direct estimate reads 12.86 µV against 12.90 µV of white noise on the sampling capacitor, and flicker adds 2.9 µV, which the row does not count. out_p1_noise_uv is the noise at OUT to 10 GHz, above the sampler's band, and is printed only.

Released sampler at the operating point
   With the next stage's switch open, its plate hangs on an off switch alone. At slow_cold the noise bench's operating point then fell back to a transient one, and in a tt run the same fallback left the core's branches 29 % apart. The channel deck failed its operating point at 35 C and 52.5 C at tt (gmin stepping, source stepping and the transient operating point all failed), and the loop bench failed likewise in the transfer phase. The channel, supply and idd decks now set the plate with the output's precharge (.ic), the loop bench gives it a nodeset and the 10 TΩ shunt of the other decks, and the noise bench holds it at VCM through a noiseless 1 TΩ resistor. The noise bench fails on any transient operating point.

Loop bench at a false operating point at slow_cold
   In the first whole signoff run (CI, commit eabbef1) the loop bench at slow_cold passed its row with a phase margin of 117° at 12 dB of loop gain. Newton's method, gmin stepping and source stepping had all failed at ss, 2.7 V, 0 C, and ngspice's transient fallback ran 10 µs with the OUT-to-VG inductor open: the OTA's bias lines were still charging (0.3 µA into several picofarads of gate), the OTA drew 1.8 µA instead of 13.7 µA and OUT sat 1.05 V above VCM. With more Newton iterations (itl1 = 2000) the operating point is found directly: OUT − VCM = 4 µV, 13.7 µA, 84.7 dB and 93.5° (`signoff sim signoff/talus.toml loop --corner slow_cold`). The bench now records OUT − VCM at the operating point of each phase and fails above 10 mV, as the noise bench already did.
