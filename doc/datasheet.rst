talus-therm datasheet
=====================

talus-therm is a bipolar temperature-sensing channel in IHP SG13G2. It turns die temperature into a voltage at OUT, referred to VCM, on one supply of 2.7 to 3.6 V. After an off-chip two-point gain and offset trim at 0 C and 70 C, the reading follows die temperature within ±1.5 C from 0 to 70 C.

A self-biased PTAT core holds one npn13G2 and eight npn13G2 in parallel at equal current, so the difference of their base-emitter voltages is ΔVBE = n·(kT/q)·ln 8, about 0.18 mV/K. A bottom-plate switched-capacitor first-order low-pass samples ΔVBE on C1 and delivers it at OUT. The filter is the low-pass of Fig. 5 of Enz, Krummenacher and Boukhayma, "Simple Thermal Noise Estimation of OTA-based Switched-capacitor Filters", with α1 = α2 = α = 0.2 (C1 = C2 = 20 pF, C = 100 pF). Its DC gain is one and its pole lies at z = 1/(1 + α), a time constant of 5.5 clock cycles. A transistor-level phase generator derives the non-overlapping phases from CLK, and the core's PTAT current also biases the OTA.

Block diagram
-------------

::

               +-----------+  VBE1, VBE2  +---------------------------------------+
      EN ----->| ptat_core |------------->| filter_core                           |
               |  Q1, 8xQ2 |  IBIAS       |  sc_network: C1, C2, C, S1..S8, reset |---+--- OUT
               +-----------+------------->|  ota: folded cascode, PMOS input      |   |
                                          +---------------------------------------+   = C_L 80 pF
      CLK ---->+-----------+  P1 P1E P2 P2E RST         ^                             |
      EN ----->| phase_gen |----------------------------+                    VCM --> (filter ground)
               +-----------+

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Block
     - Function
   * - ptat_core
     - Q1 and eight Q2 units as separate instances, an rppd resistor in series with Q2, a low-voltage-cascoded PMOS mirror, a start-up leg, and the IBIAS output to the OTA. EN low pulls every gate to its off rail.
   * - sc_network
     - C1, C2 and C on cap_cmim with the switches S1 to S8, dummies on the top plates of C1 and C2 that take back the early switches' charge, and reset switches that tie every plate to VCM while RST is high.
   * - ota
     - Single-stage folded cascode in sg13_hv with a PMOS input pair, biased from IBIAS.
   * - phase_gen
     - CLK buffer, EN retimed on CLK so that the first phase after EN is always P1, a non-overlap latch, and early phases P1E and P2E that fall ahead of P1 and P2.

The OTA and the sampling network form the filter core, the block that is drawn. Its layout is shown under Layout below.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 50

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - one supply for every block
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - EN
     - input
     - VDD logic
     - high runs the channel, low powers it down and resets the filter
   * - CLK
     - input
     - VDD logic
     - 100 kHz, 50 % duty
   * - VCM
     - input
     - 0.8 V
     - analog ground of the filter, driven through 1 kΩ
   * - OUT
     - output
     - VCM + ΔVBE
     - drives C_L = 80 pF on chip and the next stage, read 10 ns ahead of the fall of P1E

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 2.7 to 3.6 V
     - one supply, no regulator on chip
   * - Die temperature
     - 0 to 70 C
     - trimmed at 0 C and 70 C
   * - Clock CLK
     - 100 kHz, 50 % duty
     - the same clock at trim and in use, see the clock row below
   * - VCM
     - 0.8 V through 1 kΩ
     - from the system
   * - Load on OUT
     - C_L = 80 pF on chip, then the next stage
     - the next stage is a sampling switch (sg13_hv NMOS) and 2 pF that it releases at the end of P1

The whole-channel testbenches drive CLK and EN through 1 kΩ with 5 ns edges and put the next stage's sampler on OUT.

Reading and trim
----------------

At DC, with the OTA offset Vos and the charge q that the switches leave on C2 each cycle, the output is

::

   V(OUT) − V(VCM) = (C1/C2)·ΔVBE + (1 + C1/C2)·Vos + q/C2

The nominal reading is T = (V(OUT) − V(VCM))/((k/q)·ln 8) − 273.15 C, with a slope of 179.2 µV/K. It reads several degrees high before trim, because the npn13G2 card has NF = 1.018 with TNF = 1.5e-4/K. The trimmed reading is the straight line through the nominal readings at 0 C and 70 C, and the error after trim is its largest deviation at 0, 17.5, 35, 52.5 and 70 C. Gain, offset and any PTAT part of the terms above are removed by the trim, so what is left is their curvature.

OUT settles during P1 and is read 10 ns ahead of the fall of P1E, before the next stage's sampler can open at any supply and before the clock edge reaches OUT. Every transient starts from a precharged filter, and the settled value is extrapolated from the last two P1 samples along the pole 1/(1 + α).

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

The clock row is a row of the project's own, with no row of the specification behind it. C1 takes its charge from the VBE nodes at every phase edge, and the PTAT core's loop recovers within each phase, so the reading moves by at most 0.066 C for ±10 % of the clock period (slow_cold), inside the row's 0.1 C. The core's part of the row is budgeted at 0.05 C, which slow_cold misses by 0.016 C; it stands in signoff/pending with three recorded attempts (design notes, "Reading follows the clock period"). The two-point trim takes out any constant shift, so the reading stays within the trimmed error as long as the clock in use is the clock at trim.

Output noise
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked noise of the channel is an estimate from .noise and is labelled as such wherever it is printed. It is the extended Bode theorem of Enz, Krummenacher and Boukhayma (Section III), applied to the filter core as simulated: in each phase the noise on every switched capacitor follows by inspection from its capacitances with the conductances of that phase shorted or open (Eq. 10), each conductance at its own noise temperature. The OTA enters as h·Gm at γ/h, each VBE node as its source resistance and noise temperature taken from a .noise run of the core, and the VCM source, the MIM series resistance and the load on OUT as terms of their own. The noise bench checks the estimate of C1, C2 and the sampling capacitor in each phase against a .noise run with the switches held in that phase (rows bode_phase1 and bode_phase2, within 20 %), comparing white noise with white noise in variance.

The output noise of the noise row is the sum in variance of two parts at 70 C.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Part
     - Definition
   * - sampled
     - the noise charge that C1 and C2 leave on the virtual ground in each phase, carried through the filter to OUT (Eq. 17 to 19, with the residue 1/(α(2 + α)) of Eq. 19)
   * - direct
     - the noise that the next stage's sampler takes from OUT at the end of P1, without the sampler's own switch and capacitor noise, which belong to the next stage (Eq. 10 on the sampling capacitor in the P1 state)

The row reads the total through the nominal slope in C rms. Flicker noise is not part of the Bode estimate. It is printed apart, as the .noise at OUT in the P1 state from 0.1 Hz to the filter band (CLK·ln(1 + α)/2π, about 2.9 kHz), and is not counted in the row. That figure is the OTA's flicker at OUT with the switches held in P1. The reading takes the OTA's low-frequency noise with the gain 1 + C1/C2 of its offset and carries the core's ΔVBE flicker as well, so the flicker in the reading is larger than the printed figure.

Typical performance curves
--------------------------

Every curve below is drawn by scripts/datasheet.py (``make datasheet``) from the figures that the benches printed in the run named in its caption, and from no waveform. The script stops if a figure it needs is missing or if signoff's table of the run disagrees with the values it lists. Every curve comes from transistors, with the filter core and the PTAT core as Magic's extractions of their layouts (identical fingers merged) and the phase generator as a schematic with its wire loads. None comes from the model.

.. figure:: datasheet_error.png

   Settled output, error before trim and error after the two-point trim against temperature at each corner, from the channel bench (a 20-cycle transient from a precharged filter at each of five temperatures), and the error after trim of the 30 mismatch samples at tt from the mismatch bench. The mismatch bench reads operating points with OUT taken as ΔVBE + 2·Vos, which is not the channel's output before trim, so only its error after trim is drawn. From |run|.

.. figure:: datasheet_noise.png

   Noise of each switched capacitor in each held phase at tt and 70 C: the Bode estimate by group of terms, as the noise bench printed them, beside the white and flicker noise of the .noise run with the switches held in that phase. The output noise of the row at each corner is in the table above. Clocked noise is an estimate. From |run|.

.. figure:: datasheet_supply_clock.png

   Reading against supply (supply bench at 2.7 V and 3.6 V, with the clock bench's 100 kHz run at the corner's own supply as reference) and reading against clock frequency (clock bench at 90, 100 and 110 kHz), each from a precharge at the corner's temperature. The shaded band is the clock row's ±0.1 C, which is met at every corner. From |run|.

.. figure:: datasheet_settle.png

   OUT at the P1 samples after EN rises, with the filter released from reset, and its distance from the settled value against the 0.1 C band, from the settle bench (80 cycles from EN at 100 kHz). From |run|.

.. figure:: datasheet_loop.png

   Loop gain T and its phase in the transfer phase and the hold phase, by double injection between OUT and OUTFB with every capacitor, C_L and the next stage's sampler in place, from the loop bench of the filter core's own configuration. The dashed line marks the phase at which the margin would be 60°. From |core_run|.

Layout
------

.. figure:: filter_core_layout.png

   Drawn filter core: the 6 × 6 common-centroid MIM array with its dummies, the switch row with its substrate ties, and the OTA. The picture is drawn by scripts/layout_png.py (``make layout-plot``) from the GDS that layout/filter_core.py writes, and not from a signoff run.

.. figure:: ptat_core_layout.png

   Drawn PTAT core (319.7 × 76.1 µm): the 3 × 3 npn13G2 array with Q1 in the centre and its substrate tie ring (left), the two resistor rows with end dummies, the PMOS mirror as one common-centroid row of unit fingers with end dummies, the NMOS pair ABBA, the cascodes in wells of their own, the gate-line capacitors and the start-up leg. The picture is drawn by scripts/layout_png.py (``make layout-plot``) from the GDS that layout/ptat_core.py writes, and not from a signoff run.

Model against transistors
-------------------------

.. include:: datasheet_model.rst
