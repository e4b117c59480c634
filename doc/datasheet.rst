lagless-amp-adc
===============

Current-to-digital macro for one amperometric gas-sensor channel, SKY130
------------------------------------------------------------------------

lagless-amp-adc converts the current that an amperometric sensor draws from its working
electrode (WE) into a count. A current conveyor holds WE at the bias VWE and copies the sensor
current through a 1:1 PMOS mirror. For one clock in every M the copy goes to a first-order
incremental sigma-delta converter, and for the other M - 1 clocks to a dump line, so a single
350 nA reference balances up to 32 times its own value. Each frame of 256 clocks gives

.. math::

   N = \frac{256 \, I_{in}}{M \, I_{ref}}, \qquad I_{in} = \frac{M \, I_{ref} \, N}{256}

with no trim, and neither the integrating capacitor nor the clock period enters the result. The
macro converts 100 nA to 10 uA from 1.7 to 1.9 V between 0 and 70 C on a 500 kHz clock. It
wakes from power-down in 16.7 us, so the host can duty-cycle it (after power-up, once PD has
been held for 200 us), and in the noiseless
transistor runs the first frame after a wake already meets its error limit. The conveyor's
noise, which those runs cannot show, widens a first frame at 100 nA to 12.1 to 16.2% at
3 sigma and later frames to 9.4% (the model, below). Every figure comes from the signoff run in
the clean-clone CI of commit 6ec4f14 unless it names another run.

The technique follows H. Li, S. Boling and A. J. Mason, "Power Efficient Instrumentation with
100 fA-Sensitivity and 164 dB-Dynamic Range for Wearable Chronoamperometric Gas Sensor Arrays"
(IEEE ISCAS 2015, Sections II and III).

Block diagram
-------------

::

              AVDD                                               VCM
               |                                                  |
     VWE --[conveyor_amp]--GATE--.                  .---[ Cf 40 pF ]---.
      |     OTA2 (auto-zeroed),  |                  |                  |
      |     ties, park           |                  |                  |
      +--strong tie (PD)--+  Mf (lvt NMOS)  SUM ----+--[ OTA1 ]--- VOUT --[ comparator ]--- D
      +--weak tie (wake)--+      |           ^      |                                       |
     WE ------------------+------'           |      |                                       |
     (sensor)          lvt PMOS mirror 1:1 -[MOD]- SUM     [reference sink 350 nA] <--- D
                       halves swapped (DEM)   '--> DUMP <--'                                |
                                                                   [controller] -> N, RANGE, READY

The conveyor core (Mf, the mirror and the steering pair) is drawn as a common-centroid layout,
checked by DRC and LVS, and its extracted netlist is what every whole-channel run simulates.

.. figure:: conveyor_core_layout.png
   :width: 100%

   Conveyor core, 175.6 by 34.9 um: mirror halves in ABBA with end dummies, self-cascodes,
   DEM crossbar, steering pair between half-size dummies, drivers, and Mf in its deep n-well
   at the left (`make plots`, from the GDS that `make layout` draws).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - AVDD, DVDD, VSS
     - supply
     - 1.7 to 1.9 V each, common ground. Either supply may sit up to 0.2 V above the other.
   * - WE
     - analog
     - Working electrode. The sensor current flows out of this pin.
   * - VWE
     - analog in
     - WE bias from the system, 0.5 V nominal, at most 5 Ohm of source resistance. It takes
       the sensor current in power-down.
   * - IREF
     - analog in
     - 350 nA into the pin from the system's reference, present whenever AVDD is.
   * - CLK
     - in
     - 500 kHz, 50% duty.
   * - PD
     - in
     - Power-down, active high, asynchronous. N and RANGE are kept. Hold high (or RESET_N
       low) while AVDD, DVDD and IREF rise and for at least 200 us after they are within
       range.
   * - RESET_N
     - in
     - Reset, active low, asynchronous. Powers the analog blocks down as PD does, holds the
       controller in power-down and clears N and RANGE.
   * - M0 to M2
     - in
     - log2 of M, 0 to 5 (6 and 7 act as 5). Taken at each frame's reset clock.
   * - N0 to N8
     - out
     - Count of the last completed frame, 0 to 256.
   * - RANGE0 to RANGE2
     - out
     - log2 of the M that produced N.
   * - READY
     - out
     - High for one clock after every completed frame, from the falling edge that follows
       the change of N and RANGE.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - AVDD, DVDD
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Sensor current out of WE
     - 100 nA
     -
     - 10 uA
   * - IREF
     -
     - 350 nA
     -
   * - VWE
     -
     - 0.5 V
     -
   * - CLK
     -
     - 500 kHz
     -

Every figure below was simulated with a Randles sensor of 100 Ohm in series with 100 kOhm
parallel to 100 nF, fed by a current source, with 2 pF of pad capacitance on WE and VWE driven
through 5 Ohm.

Choosing M
----------

A frame's full scale is M times Iref, and one count is M·Iref/256. The host picks the smallest
M for which the expected current stays below 0.9·M·Iref, so that N lands between about 115 and
230 above 315 nA and the count's step stays under 1% of reading there. Below 315 nA M = 1 is the
only range, and at 100 nA one count is 1.37% of reading. RANGE returns the M that each N was
made with, so a change of the M pins never leaves the host guessing. The controller takes M
only once two successive synchroniser samples agree, so a change of the pins is taken at the
first reset clock that comes at least three clocks after it.

Power-down and wake
-------------------

In power-down every bias and both current copies are off, and a strong tie holds WE at VWE, so
the sensor current flows into the VWE line and the electrode never leaves its bias. The wake is
OTA2's auto-zero. OTA2 starts with the tie still closed and zeroes itself against the WE and VWE
that the tie holds, so that WE does not step when the conveyor takes over.

Edges are rising CLK edges counted from PD falling, so edge k comes (k - 1)·2 to k·2 us after it.
RESET_N goes through the same sequence.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - When
     - What happens
   * - PD falls
     - Biases start, OTA2's storage capacitor is released, and Mf is parked at a level set by
       the M pins.
   * - falling edge before edge 6
     - The correction is held and OTA2's output joins Mf's gate.
   * - edge 6
     - Hand-over: the park lets go, the strong tie opens and a weak tie closes.
   * - edge 8
     - The weak tie opens. Reset clock of the first frame.
   * - edge 9
     - First integration clock, 16 to 18 us after PD falls (after power-up, see below).
   * - 256 clocks later
     - The next frame's reset clock. N and RANGE of the frame change at its end, and READY
       rises half a clock later.

**After power-up** the wake time of 16.7 us holds only once PD has been held high (or RESET_N
low) while AVDD, DVDD and IREF rise and for at least 200 us after they are within range, because
the bias block's NREF filter charges from IREF alone. A wake sooner than that, or PD low while
the supplies rise, gives a first frame that fails its error row: at tt, 10 uA and M = 32 it read
8.2% off 20 us after the supplies began to rise, 10.5% at 50 us, and N = 256 against 228.6 with
PD low. From 200 us the first frame reads within 0.29% at every corner and at the process
crossings run (wake bench's power-up runs on commit 1cd145c, listed in its commit message; the
row wake_after_powerup holds it at every corner).

Frames then follow back to back, 514 us each. PD or RESET_N asserted at any time before the
middle of the reset clock that follows a frame aborts that frame without READY, and N and RANGE
keep the last completed frame. PD asserted after the middle of that reset clock still publishes
the frame, because all of its decisions are in. PD and RESET_N pulses must be at least 2 ns
wide.

.. figure:: wake_waveform.png
   :width: 100%

   WE against VWE and the WE pin current through power-down, the wake and the first frame at
   10 uA and M = 32, tt, from a plot deck (doc/plots/wake_waveform.sp) run on commit 6ec4f14
   by `make datasheet-plots`. Hand-over at 10.7 us, weak tie open at 14.7 us, first
   integration clock at 16.7 us and READY at 531.7 us after PD falls.

Frame timing
------------

The comparator decides at every rising edge, and N counts the decisions taken at the ends of
the 256 integration clocks. The reset leaves VOUT about half an LSB above the trip point, so the
decision at the start of the first clock is known and is not counted, and the decision at the
end of the last clock, the only one that sees that clock's charge, is. The quantisation error
is then centred at half a count either way at every M. For example, at M = 1 and 100.5 nA
(73.5 counts) N reads 73 or 74, never 72.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Edge
     - What happens
   * - rising edge that ends clock 256
     - MOD falls, and the comparator takes the frame's last decision
   * - falling edge in the middle of the reset clock
     - The controller takes that decision, and the integrator is reset for the rest of the clock
   * - rising edge that ends the reset clock
     - N and RANGE change, and the next frame's first integration clock starts
   * - next falling edge
     - READY rises for one clock

A host that samples on rising edges sees READY high once, with N and RANGE stable for a whole
clock before.

Results
-------

The figures come from the signoff run in the clean-clone CI run of commit 6ec4f14, at the
specification's corners: tt (1.8 V, 27 C), ss_cold (slow transistors, high passives, 1.7 V,
0 C) and ff_hot (fast transistors, low passives, 1.9 V, 70 C), with ten fixed-seed mismatch
samples at tt where stated. "Extracted core" is the whole channel with the conveyor core from
its extracted layout and the other analog blocks as transistors from their netlists with
estimated wire loads, the controller running as its RTL. "Model" is the Python model with its
parameters from block runs at the same corner, "RTL" the controller in Icarus, "routed" the
controller through the kit's OpenROAD flow for sky130hd.

.. list-table::
   :header-rows: 1
   :widths: 44 10 12 18 16

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - Conversion error, 100 nA to 10 uA, M by the range rule
     - 3 %
     - 0.40 %
     - ss_cold, 500 nA
     - extracted core
   * - Conversion error, M = 32, 10 uA, tt
     - 1.5 %
     - 0.29 %
     - tt
     - extracted core
   * - Conversion error, M = 32, 10 uA, every corner and mismatch
     - 3 %
     - 0.65 %
     - tt, sample 2
     - extracted core
   * - Conversion error, M = 4, 1 uA, tt
     - 1.5 %
     - 0.18 %
     - tt
     - extracted core
   * - Conversion error, M = 4, 1 uA, every corner and mismatch
     - 3 %
     - 0.58 %
     - tt, sample 9
     - extracted core
   * - Conversion error, M = 1, 100 nA, every corner
     - 3 %
     - 0.40 %
     - ss_cold, 100 nA
     - extracted core
   * - WE deviation from VWE through power-down, wake and modulation, 10 uA
     - 5 mV
     - 2.64 mV
     - ff_hot, 10 uA
     - extracted core
   * - Wake time, PD falling to the first frame within its error limit
     - 20 us
     - 16.7 us
     - every corner and current
     - extracted core
   * - Wake time after power-up, PD high through the supply ramp and 198.3 us after, 10 uA
     - 20 us
     - 16.7 us
     - every corner
     - extracted core
   * - AVDD current in power-down, by PD or by RESET_N
     - 100 nA
     - 15.9 nA
     - ff_hot, 10 uA
     - extracted core
   * - Active AVDD current less the sensor current and its copy, M = 32, 10 uA
     - 12 uA
     - 9.10 uA
     - tt
     - extracted core
   * - Conveyor and integrator loop phase margin
     - 45 deg
     - 59.3 deg
     - ff_hot, 10 uA
     - schematic
   * - Drift of the held auto-zero correction at WE while awake
     - 1 mV/s
     - 0.104 mV/s
     - ff_hot
     - schematic
   * - WE against VWE at 10 uA with the held correction where its leakage takes it, OTA2's
       offset forced to +2 and -2 mV
     - 5 mV
     - 2.05 mV
     - ss_cold
     - schematic
   * - Model against transistors, M = 32 at 10 uA, M = 4 at 1 uA, M = 1 at 100 nA
     - 1 %
     - 0.55 %
     - ss_cold, 1 uA
     - model
   * - Model's worst error of a first frame, every M, 99.73rd percentile with noise
     - 3 %
     - 16.21 %
     - ff_hot, 100 nA, M = 1
     - model, not met
   * - Controller bench failures, outputs unknown after reset
     - 0
     - 0
     -
     - RTL
   * - Controller setup and hold slack, slow and fast, 5% derate
     - 0 ns
     - 27.4 ns and 0.11 ns
     -
     - routed
   * - Controller routing violations
     - 0
     - 0
     -
     - routed

The error of a frame is the larger of two, against the mean WE pin current and against the
sensor's own current (the pin current less what charges the double layer), so a charge left on
the electrode by the wake shows in it. Noise is not in the transient figures (see below). In the
same run the routed controller takes 3814 um² of sky130hd cells (44% of its core, with 65
flip-flops) on a die of 9541 um², and the conveyor core 6134 um².

Conversion error against current
--------------------------------

.. figure:: error_vs_current.png
   :width: 100%

   Conversion error of the model for every M over its range at tt, the worst case of a first
   frame and of later frames at the 99.73rd percentile with the conveyor's noise, the worst case
   without noise, and the transistor frames, all from the signoff run in the clean-clone CI of
   commit 6ec4f14 (`make datasheet-plots SIGNOFF_RUN=<that run's build/signoff/lagless_amp_adc>`).

What a host should know
-----------------------

**The first frame after a wake** starts 16.7 us after PD falls. In the noiseless transistor
runs it meets the error limits above. The wake leaves some charge on the double layer: 2.7 to 3.1 pC
at 10 uA (M = 32), which the windows of the first frame count about 5.8 times against a frame
of 5120 pC, so about 0.35% of reading, under 0.79 pC at 1 uA and under 0.17 pC at 100 nA. The
second frame no longer carries it (0.15% at 10 uA and tt). The electrode stays within 2.64 mV of
its bias through power-down, the wake and modulation.

**Noise.** ngspice has no periodic noise analysis and its devices are silent in a transient
run, so the conveyor's noise comes from `.noise`, and the model carries it (model bench of the
same signoff run). Two parts reach the count. The frame's own noise, across the double layer and
weighted by what the frame's windows count, is 1.9 to 2.3% of a 100 nA frame at 1 sigma,
2.2% at 1 uA (M = 4), 3.0% at the bottom of the M = 8 range (1.29 uA), where each 2 us window
samples the noise on its own, and 1.1 to 1.2% at 10 uA (M = 32). The auto-zero also freezes a
sample of OTA2's noise when the correction is held, and WE steps by it at the hand-over: 30 to
47 uV rms at WE over the corners, which the first frame counts as 3.2 to 5.0% of a 100 nA frame
and under 0.8% of the higher ranges' frames. With both, the 99.73rd percentile of the error is:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Worst point of the range
     - tt
     - ss_cold
     - ff_hot
   * - First frame after a wake (100 nA, M = 1)
     - 13.5 % (100 nA, M = 1)
     - 12.1 % (100 nA, M = 1)
     - 16.2 % (100 nA, M = 1)
   * - Later frames (bottom of the M = 8 range)
     - 8.9 % (1260 nA, M = 8)
     - 9.4 % (1260 nA, M = 8)
     - 9.4 % (1260 nA, M = 8)
   * - Any frame, without noise
     - 1.09 % (398 nA, M = 2)
     - 1.91 % (315 nA, M = 2)
     - 0.88 % (5650 nA, M = 32)

A host that needs more should average frames, and at low current should drop the first frame
after a wake. The transient figures in the results table do not include noise.

**While awake**, OTA2's correction is held as the difference of two matched nodes, the
storage capacitor and a reference beside it, whose junctions leak alike and walk up together.
In runs of 100 s awake at 70 C (ff, ss and tt transistors) the correction moved WE by under
0.25 mV for the first 10 s; then, as the nulling pair's tail left saturation, WE settled by
20 to 25 s at OTA2's own offset, which is 0.72 mV sigma and read at most 1.21 mV in sixteen
mismatch copies at ff_hot. At 27 C the junctions leak about a hundredth as much, so by the
same figures the walk takes about 45 minutes (not simulated). However long the channel
stays awake, WE stays within 5 mV of VWE: with both held nodes at the end of their walk and
OTA2's offset forced to +2 and -2 mV, WE reads at most 2.05 mV at every corner
(we_held_at_rail). The one-second drift row reads 0.104 mV/s at ff_hot; a run at ss_cold with
OTA2's offset forced to 2 mV drifted 1.81 mV/s over its first second, and is listed as open.
Every wake zeroes the correction again. An offset of WE also draws current through the
sensor's own resistance, 10 nA per mV in the Randles cell of the benches (100 kOhm), so a
100 nA reading moves by about 1.0% a second at ff_hot at the one-second drift, and by 7% for
OTA2's 0.72 mV sigma once the correction has gone. A host that reads low currents hot should
therefore pulse PD at least every 10 s, which costs the frame in progress and the 16.7 us
wake. These figures come from the runs in the design note "Conveyor: a held correction that
leaks to a rail" and the clean-clone CI run of commit 6ec4f14.

**Open rows.** These stand in signoff/pending with their best figures:

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Row
     - Limit
     - Best figure
   * - Model's worst error of a first frame, every M, with noise
     - 3 %
     - 12.1 to 16.2% over the corners (later frames 8.9 to 9.4%, without noise up to
       1.91%); out of reach after three recorded attempts
   * - Double layer's charge at the first integration clock, 10 uA, M = 32
     - 2.5 pC
     - 2.67 to 3.14 pC; out of reach after three recorded attempts
   * - Copy of the drawn core, 10 uA, M = 32
     - ±0.1 %
     - -0.307 % (ss_cold, 10 uA) to +0.259 % (ff_hot, 10 uA); out of reach after three recorded attempts
   * - Copy of the drawn core over a frame, 100 nA, M = 1
     - ±0.3 %
     - +0.409 % (ff_hot, 100 nA); out of reach after the same attempts
   * - Conveyor noise and frozen auto-zero sample against the error budget
     - 0.3 % and 6 uV
     - 1.9 to 2.3 % at 100 nA, 1 sigma, and 30 to 47 uV (estimates)
   * - OTA2's zero time at slow transistors, 0 C, 1.7 V and low passives, outside the corners
     - 9 us
     - 9.25 us, with 3.8 uV left at WE against 20 uV
   * - A 100 nA reading while awake, through the held correction's drift (no row holds it)
     - none
     - about 1.0% a second at ff_hot, in the benches' Randles cell, and 7% for each 0.72 mV of
       OTA2's offset once the correction has gone (after about 20 s at 70 C)
