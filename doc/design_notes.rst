Design notes
============

Each note is a failure met while the first schematic of the channel was built, with its cause and its fix. Runs are named by bench and corner as `signoff sim signoff/talus.toml BENCH --corner CORNER` gives them.

PTAT core
---------

Self-heating at zero current
   With the npn13G2 self-heating network on (selft = 1) the thermal node went to NaN at zero current and the first operating point of the core bench failed at every corner. The core dissipates about 2 µW, a rise of a few mK, so self-heating is turned off on the nine bipolar instances.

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

Benches and measurement
-----------------------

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
