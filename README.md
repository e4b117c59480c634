# lagless-amp-adc

lagless-amp-adc is a current-to-digital macro for one amperometric gas-sensor channel in SKY130. A current conveyor holds the sensor's working electrode (WE) at its bias, and digital input-current modulation passes the mirrored sensor current to a first-order incremental sigma-delta converter for one clock in every M. A frame of 256 clocks gives

    N = 256 * Iin / (M * Iref)

so that Iin = M * Iref * N / 256, with Iref = 350 nA from the system and M = 1, 2, 4, 8, 16 or 32 set on pins. Neither the integrating capacitor nor the clock period enters the result. The channel converts 100 nA to 10 uA and runs from 1.7 to 1.9 V between 0 and 70 C on a 500 kHz clock. It wakes from power-down in time for the host to duty-cycle it: the first integration clock comes 16.7 us after PD falls, and in the noiseless transistor runs the first frame already meets its error bar. With the conveyor's noise, which those runs cannot show, the model puts the first frame after a wake within 12.1 to 16.2% at the 99.73rd percentile (at 100 nA) and later frames within 9.4% (Results below, from the clean-clone CI run of commit 6ec4f14).

The technique follows H. Li, S. Boling and A. J. Mason, "Power Efficient Instrumentation with 100 fA-Sensitivity and 164 dB-Dynamic Range for Wearable Chronoamperometric Gas Sensor Arrays" (IEEE ISCAS 2015, Sections II and III), and H. Li's dissertation "Compact, Low-Power Microelectronic Instrumentation for Wearable Electrochemical Sensor Arrays in Health Hazard Monitoring" (Michigan State University, 2016, Chapter 4).

## Block diagram

```
           AVDD                                                VCM
            |                                                   |
  VWE --[conveyor_amp]--GATE--.                    .---[ Cf 40 pF ]---.
   |     OTA2 (auto-zeroed),   |                    |                  |
   |     ties, park            |                    |                  |
   +--strong tie (PD)--+   Mf (lvt NMOS)   SUM ----+---[ OTA1 two-stage Miller ]--- VOUT --[comparator]--- D
   +--weak tie (wake)--+       |            ^       |   (integrator, reset switch)       StrongARM, SR latch
  WE ------------------+-------'            |       |                                            |
  (Randles sensor)     lvt PMOS mirror 1:1 -[MOD]- SUM       [reference sink 350 nA] <--- D  (SUM or DUMP)
                       self-cascoded, halves   '--> DUMP <------'                                 |
                       swapped once per window   (bias: clamp near VCM)                 [controller] -> N, RANGE, READY
```

| Block | File | Contents |
|---|---|---|
| conveyor_amp | ip/conveyor_amp.sp | OTA2, a folded cascode with an lvt input pair, auto-zeroed at every wake through a weak-inversion nulling pair, a 15 pF MIM storage capacitor that a small auxiliary pair charges and a matched held reference beside it, so that a held correction cannot leak to a rail; Mf's park while RUN is low, at a level set by the frame's range; strong and weak ties from WE to VWE |
| conveyor_core | ip/conveyor_core.sp | Mf, the 1:1 lvt mirror with its halves swapped under DEM, the MOD steering pair with dummies |
| integrator | ip/integrator.sp | OTA1 (two-stage Miller), Cf of 40 pF in cap_mim_m3_1, reset switch |
| comparator | ip/comparator.sp | clocked StrongARM, SR latch, clock gate |
| reference | ip/reference.sp | IREF diode and its cascoded 1:1 copy, steered to SUM or DUMP by D |
| bias | ip/bias.sp | bias currents from IREF, VCM divider, DUMP clamp, power-down gating, a hold on the NREF filter during the wake |
| controller | rtl/controller.sv | wake sequence, frame and window counters, mirror swap, count, READY |

ip/channel.sp joins the six analog blocks. ip/lagless_amp_adc.sp adds the controller, which runs as its RTL through ngspice's d_cosim (built by `make` with Verilator), and drives the analog controls through the kit's sky130_fd_sc_hd__buf_2 cells.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, DVDD, VSS | supply | 1.7 to 1.9 V each, common ground |
| WE | analog | working electrode; the sensor current flows out of this pin |
| VWE | analog in | WE bias from the system, 0.5 V nominal, at most 5 Ohm of source resistance; takes the sensor current in power-down |
| IREF | analog in | 350 nA into the pin from the system's reference, present whenever AVDD is |
| CLK | in | 500 kHz, 50% duty |
| PD | in | power-down, active high, asynchronous; N and RANGE are kept; hold high (or RESET_N low) while AVDD, DVDD and IREF rise and for at least 200 us after they are within range |
| RESET_N | in | reset, active low, asynchronous; forces power-down and clears N and RANGE |
| M0 to M2 | in | log2 of M, 0 to 5 (6 and 7 act as 5) |
| N0 to N8 | out | count of the last frame, 0 to 256 |
| RANGE0 to RANGE2 | out | log2 M of the frame that produced N |
| READY | out | high for one clock after every completed frame |

## Power-down and wake

In power-down every bias and both current copies are off, the strong tie holds WE at VWE (the sensor current flows into the VWE line), OTA2's output is parted from Mf's gate and its storage capacitor and the held reference beside it are shorted to VWE. The wake is the auto-zero: OTA2 starts with the tie still closed, so its inputs see exactly the WE and VWE that the tie holds, and the auxiliary pair charges the storage capacitor until OTA2's output sits at Mf's parked gate voltage. When the conveyor takes over there is then almost nothing left for WE to step by.

Edges are rising CLK edges counted from PD falling, so edge k comes (k − 1)·2 to k·2 us after it.

| When | What happens |
|---|---|
| PD falls | biases start; ZERO_N releases the storage capacitor; BIAS_HOLD cuts the NREF filter off its input, so that the reference copy's kick as DUMP comes up does not reach the bias currents during the zero; Mf is parked at the level that PARK1 to PARK3 choose from the M pins |
| falling edge before edge 6 | AZ_N rises: the correction is held and OTA2's output joins Mf's gate |
| edge 6 | hand-over: RUN rises, the park lets go, the strong tie opens and the weak tie closes |
| edge 8 | the weak tie opens and BIAS_HOLD falls; reset clock of the first frame |
| edge 9 | first integration clock, 16 to 18 us after PD falls |

The wake takes 16.7 us from PD falling to the first integration clock once the macro has been powered down for long enough after power-up: PD must be held high (or RESET_N low) while AVDD, DVDD and IREF rise and for at least 200 us after they are within range, because the bias block's NREF filter charges from IREF alone. The wake time holds from then on; a wake sooner than that, or PD low while the supplies rise, gives a first frame that fails its error row (at tt, 10 uA and M = 32: 8.2% off 20 us after the supplies began to rise, 10.5% at 50 us, and N = 256 against 228.6 with PD low; from 200 us the first frame reads 0.29% at tt and within 0.29% at every corner). These figures come from the wake bench's power-up runs on commit 1cd145c, listed in its commit message, and the row wake_after_powerup holds them at every corner.

RESET_N powers the analog blocks down as PD does (the channel's power-down input is PD or not RESET_N, through a kit OR gate from the pins) and goes through the same sequence, so the convert bench, which starts from RESET_N, sees the same auto-zero and hand-over as a wake. The design notes in doc/notes/ give the reasons for each step and what went wrong before it (the hand-over at edge 6 because OTA2's zero needs up to 9 us at ss_cold, the park level by range because the double layer's charge at 10 uA depends on it).

## Frame timing

A frame is one reset clock followed by 256 integration clocks, 514 us at 500 kHz, and frames run back to back. The comparator decides at every rising edge, and N counts the decisions taken at the ends of the 256 integration clocks. The decision at the start of the first clock is known, because the reset leaves VOUT about half an LSB above the comparator's trip point, and it is not counted. The decision at the end of the last clock is the only one that sees that clock's charge, so counting the ends centres the quantisation error at half a count either way at every M.

| When (edges of the frame) | What happens |
|---|---|
| rising edge that ends clock 256 | MOD falls; the comparator takes the frame's last decision, and D holds it through the reset clock |
| falling edge in the middle of the reset clock | the controller takes that decision; RST shorts Cf for the rest of the reset clock |
| rising edge that ends the reset clock | N and RANGE change; the next frame's first integration clock starts |
| next falling edge | READY rises for one clock |

A host that samples on rising edges therefore sees READY high once, with N and RANGE stable for a whole clock before. PD or RESET_N asserted before the falling edge in the middle of the reset clock aborts the frame without READY. PD asserted after it still publishes the frame, since all its decisions are in, and RESET_N then clears N. PD and RESET_N pulses must be at least 2 ns wide (the kit's flops need 0.54 and 0.66 ns at ss and 1.60 V, and the input buffers narrow a pulse); a shorter pulse can leave the release flops metastable and the sequence partly reset (design note "Controller: logic bench on the gate-level netlist").

## Results

The tables come from the signoff runs in the clean-clone CI run of commit 6ec4f14 on this machine (`.ci/run` with an empty HOME, 25 min 9 s in all, of which `make check` took 1508 s; CPU time was not measured). The Source column says what each figure was simulated on. "Extracted core" means the whole channel with the conveyor core from its extracted layout (Magic, capacitance only) and the other five analog blocks as sky130 transistors from their SPICE netlists with estimated wire loads, the controller running as its RTL through d_cosim. signoff's own table prints "on the schematic" for these rows, because the other blocks are not drawn. "Schematic" means a block bench on the SPICE netlists, "model" the Python model with its parameters from block runs at the same corner, "RTL" the controller in Icarus, and "routed" the controller after the kit's OpenROAD flow. Mismatch rows take ten fixed-seed samples at tt. The conversion error of a frame is the larger of two, against the mean WE pin current and against the sensor's own current (the pin current less what charges the sensor's double layer), so a charge left on the electrode by the wake shows in it. Transient runs are noiseless, so the conversion rows hold no noise. The model carries it (below).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Main function at tt, 100 nA to 10 uA | 3 % | 0.37 % | tt, 500 nA | extracted core | met |
| Main function at every corner, 100 nA to 10 uA | 3 % | 0.40 % | ss_cold, 500 nA | extracted core | met |
| Conversion error, M = 32, 10 uA, tt | 1.5 % | 0.29 % | tt | extracted core | met |
| Conversion error, M = 32, 10 uA, every corner | 3 % | 0.29 % | tt, 10 uA | extracted core | met |
| Conversion error, M = 32, 10 uA, mismatch | 3 % | 0.65 % | tt, sample 2 | extracted core | met |
| Conversion error, M = 4, 1 uA, tt | 1.5 % | 0.18 % | tt | extracted core | met |
| Conversion error, M = 4, 1 uA, every corner | 3 % | 0.18 % | ss_cold, 1 uA | extracted core | met |
| Conversion error, M = 4, 1 uA, mismatch | 3 % | 0.58 % | tt, sample 9 | extracted core | met |
| Conversion error, M = 1, 100 nA, every corner | 3 % | 0.40 % | ss_cold, 100 nA | extracted core | met |
| WE deviation through power-down, wake and modulation, 10 uA | 5 mV | 2.64 mV | ff_hot, 10 uA | extracted core | met |
| Wake time to the first frame within its error bar, 100 nA, 1 uA, 10 uA | 20 us | 16.7 us | every corner and current | extracted core | met |
| AVDD current in power-down | 100 nA | 15.9 nA | ff_hot, 10 uA | extracted core | met |
| Active AVDD current less the sensor current and its copy, M = 32, 10 uA | 12 uA | 9.10 uA | tt | extracted core | met |
| Conveyor loop phase margin, 100 nA and 10 uA | 45 deg | 59.3 deg | ff_hot, 10 uA | schematic | met |
| Integrator loop phase margin | 45 deg | 60.3 deg | ff_hot | schematic | met |
| Model against transistors, M = 32, 10 uA | 1 % | 0.00 % | every corner | model and extracted core | met |
| Model's worst error of a first frame, 100 nA to 10 uA, every M, 99.73rd percentile | 3 % | 16.21 % | ff_hot, 100 nA, M = 1 | model | missed, out of reach |
| Controller bench failures | 0 | 0 | | RTL | met |
| Controller outputs unknown after reset | 0 | 0 | | RTL | met |
| Controller setup slack, slow and fast, 5% derate | 0 ns | 27.4 ns | | routed | met |
| Controller hold slack, slow and fast, 5% derate | 0 ns | 0.11 ns | | routed | met |
| Controller routing violations | 0 | 0 | | routed | met |
| Stretch: conversion error at M = 32, 10 uA, every corner | 1.5 % | 0.29 % | tt, 10 uA | extracted core | met |
| Stretch: wake time | 5 us | 16.7 us | every corner | extracted core | missed |

N counts the comparator's decisions at the ends of the 256 clocks (Frame timing), and the reset leaves VOUT 9.3 to 10.5 mV above the trip point at the three corners, half an LSB, so the count's quantisation error is centred. The first 100 nA frame reads 0.40 % at worst, where a count is 1.37%.

### The model

The model (model/conversion.py) runs a frame clock by clock with every term from a block run at the same corner: the mirror's two DEM phases at 100 nA and 10 uA and the steering switch's charge (blk_core), the reference copy and its switching charge (blk_reference), the integrator's charge error and Cf (blk_integrator), the reset level against the comparator's trip point with its sigma over eight mismatch samples (model/reset_level.sp, the integrator and comparator on the bias block's own IB1 and VCM), the leakage into SUM (model/leak.sp), the double layer's charge at the first integration clock (q0) from three transistor frames at 10 uA, 1 uA and 100 nA, the frame noise (noise_conveyor at six currents) and the frozen auto-zero sample (zero_noise at four). The worst error comes from a fixed-seed Monte Carlo of 20 000 frames at each point of the range, with the reset offset, the frozen sample (as charge on the double layer at the hand-over) and the frame noise (as charge in the windows) each injected where it acts and the quantiser in the loop. model_range is the 99.73rd percentile of |error| of a first frame at the worst point, and the model prints the same figure for frames after the first.

| Figure (model bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Agreement with the transistor frame, 10 uA, M = 32 | 0.00 % (229 against 229) | 0.00 % (228 against 228) | 0.00 % (229 against 229) |
| Agreement, 1 uA, M = 4 (project's row, 1 %) | 0.55 % (182 against 183) | 0.55 % (182 against 183) | 0.00 % (183 against 183) |
| Agreement, 100 nA, M = 1 (project's row, 1 %) | 0.00 % (73 against 73) | 0.00 % (73 against 73) | 0.00 % (73 against 73) |
| Worst first frame, 99.73rd percentile | 13.5 % (100 nA, M = 1) | 12.1 % (100 nA, M = 1) | 16.2 % (100 nA, M = 1) |
| Worst later frame, 99.73rd percentile | 8.9 % (1260 nA, M = 8) | 9.4 % (1260 nA, M = 8) | 9.4 % (1260 nA, M = 8) |
| Worst frame without noise | 1.09 % (398 nA, M = 2) | 1.91 % (315 nA, M = 2) | 0.88 % (5650 nA, M = 32) |
| Reset margin and its sigma over 8 samples, mV | 9.3, 2.9 | 10.0, 2.9 | 10.5, 3.6 |
| Frame noise, 1 sigma, 100 nA (M = 1) / 1 uA (M = 4) / 1.29 uA (M = 8) / 10 uA (M = 32), % of a frame | 2.26 / 2.23 / 2.98 / 1.09 | 2.31 / 2.19 / 2.97 / 1.08 | 1.94 / 2.25 / 3.01 / 1.17 |
| Frozen auto-zero sample at WE, 1 sigma, 100 nA / 1 uA / 1.29 uA / 10 uA, uV | 36.4 / 36.2 / 36.1 / 35.8 | 30.1 / 29.4 / 28.7 / 27.3 | 46.8 / 46.9 / 46.9 / 46.7 |
| The same as the first frame's windows count it, % of a frame | 3.90 / 0.51 / 0.55 / 0.22 | 3.23 / 0.42 / 0.43 / 0.17 | 5.01 / 0.66 / 0.71 / 0.29 |

The model reads the transistors' own count at 10 uA and 100 nA at every corner. At 1 uA it reads one count less at tt and ss_cold (0.55%, within the project's 1% row), where the transistor frame sits 0.11 LSB above a code edge. The count it used to gain against the transistors (one count in nearly every frame) was the reset margin: the comparator's kick on the bias block's 0.3 pF VCM had moved the trip point 13 mV lower in the channel than in blk_comparator (design note "Bias: the comparator's kick on VCM took a count from every frame").

Noise decides the worst error. The frozen sample and the frame noise are estimates from `.noise`, since ngspice has no periodic noise analysis and its devices are silent in a transient run. At 100 nA the frozen sample (30 to 47 uV rms at WE) leaves 3.2 to 5.0% of a first frame at 1 sigma, and the frame noise adds 1.9 to 2.3%. Later frames are worst at the bottom of the M = 8 band, where each 2 us window counts the noise on its own (3.0% at 1 sigma). A quieter OTA2 with a fine auto-zero phase, and a narrower loop band for the frames, are the next steps. Until then model_range stands in signoff/pending as out of reach after three recorded attempts (design notes "Model noise", first to third attempt), with the figures above.

The project's own rows hold the blocks to the error budget:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Copy of the drawn core with its switches, 10 uA, M = 32 | ±0.1 % | -0.307 % | ss_cold, 10 uA | extracted | missed, out of reach |
| Copy of the drawn core with its switches over a frame, 100 nA, M = 1 | ±0.3 % | +0.409 % | ff_hot, 100 nA | extracted | missed, out of reach |
| Reference copy against IREF, SUM at VCM ±0.15 V | ±0.2 % | +0.013 % | ff_hot | schematic | met |
| Offset left at WE after auto-zero, OTA2's offset forced to +2 and -2 mV | 20 uV | 2.89 uV | tt | schematic | met |
| OTA2's output against the park voltage as the correction is held | 25 mV | 5.20 mV | ss_cold | schematic | met |
| PD falling to a zero settled within 5 uV | 9 us | 8.97 us | ss_cold | schematic | met |
| Drift of the held correction at WE over a second awake | 1 mV/s | 0.104 mV/s | ff_hot | schematic | met |
| WE against VWE at 10 uA with the held correction where its leakage takes it, OTA2's offset forced to +2 and -2 mV | 5 mV | 2.05 mV | ss_cold | schematic | met |
| Wake time with the storage node preset to either rail, 100 nA | 20 us | 16.7 us | tt | extracted core | met |
| Wake time after a PD pulse shorter than a clock, 100 nA | 20 us | 16.7 us | tt | extracted core | met |
| Error of the second frame after a wake, 10 uA, M = 32 | 1.5 % | 0.15 % | tt | extracted core | met |
| Wake time after power-up, PD high through the supply ramp and 198.3 us after, 10 uA, M = 32 | 20 us | 16.7 us | every corner | extracted core | met |
| Double layer's charge at the first integration clock, 10 uA, M = 32 | 2.5 pC | 3.14 pC | tt, 10 uA | extracted core | missed, out of reach |
| Double layer's charge at the first integration clock, 1 uA, M = 4 | 1 pC | 0.79 pC | tt, 1 uA | extracted core | met |
| Double layer's charge at the first integration clock, 100 nA, M = 1 | 0.25 pC | 0.16 pC | ff_hot, 100 nA | extracted core | met |
| AVDD current with RESET_N low and PD low | 100 nA | 15.8 nA | ff_hot, 10 uA | extracted core | met |
| Model against transistors, M = 4, 1 uA | 1 % | 0.55 % | ss_cold | model and extracted core | met |
| Model against transistors, M = 1, 100 nA | 1 % | 0.00 % | every corner | model and extracted core | met |

The conveyor core's configuration (signoff/conveyor_core.toml) found no DRC violation and an LVS match (37 devices and 8 ports) in the same run. Its DRC ran without density and antenna rules, as signoff notes. Its copy rows miss at the corner extremes, now measured with SUM where the channel's integrator holds it (design note "Core: the copy with SUM where the channel holds it"). The self-cascoded mains sit in triode, and the cascodes' DIBL turns the difference between the mirror gate and SUM into a copy error whose sign follows the corner. Every change that lowers it adds gate area on the mirror's gate line, and cascodes of twice the length cost the first frame after a 100 nA wake a count, so the rows stand as out of reach (design notes "Core copy", first to third attempt). The conversion rows above are met with the core as drawn.

The charge at 10 uA misses its budget of 2.5 pC by about 0.6 pC. In power-down the strong tie carries the whole sensor current into the VWE line, and the 10 ohm of tie and line leave about 2.7 pC on the double layer at the first integration clock whatever Mf's park does, so the row stands as out of reach after three recorded attempts (design notes "Hand-over charge at 10 uA", first to third attempt). The conversion rows are met with it, because the windows of a 10 uA frame count 3 pC about 5.8 times against 5120 pC (0.35%).

Outside CI, every block bench ran once at the crossings that the specification's ranges allow (slow and fast transistors, hot, at 1.7 V, passives against transistors, and AVDD 0.2 V above and below DVDD), on commit d450300, and the blocks that this change altered (bias, integrator and the reset margin behind them, and OTA2's zero on the new bias) ran again at the four process crossings on commit 0a6d7dc (design note "Crossings of the specification's range"). No block stopped working. Every row held except OTA2's zero time at slow transistors, 0 C, 1.7 V and low passives, which reads 9.25 us against 9 us on the new bias (9.47 us on commit d450300) while the offset left at the earliest hold stays at 3.8 uV. The reset margin lies between 9.3 and 11.6 mV at every crossing, so the first decision stays known. OTA2 with its held reference (commit 6ec4f14) ran we_held_at_rail's bench at tt, ss and ff transistors, each at 1.7 and 1.9 V and at 0 and 70 C (1.98 to 2.05 mV), and its zero at the cold crossing (9.23 us, as on commit 1af6fa7), in the design note "Conveyor: a held correction that leaks to a rail".

The open items, each with its reason, are in signoff/pending: the rows above that stand as out of reach, the noise and the frozen sample against their budgets, the zero time at the cold crossing, the drift of the held correction, which at ff_hot moves a 100 nA reading about 1.0% a second through the sensor's own resistance and, once the correction has gone after about 20 s awake at 70 C, leaves WE at OTA2's own offset (within 5 mV however long the channel stays awake; datasheet, "While awake"), and the drift that blk_ota2 shows at ss_cold with a forced offset. The whole-channel wake runs with OTA2's offset forced, which the design review asked for, ran outside CI on an earlier commit and are recorded in the design note "Wake runs with OTA2's offset forced". The datasheet (doc/datasheet.rst) gives the macro's figures for a user.

## Using it

`make` builds the controller's co-simulation library and the drawn core, and runs one conversion at the typical corner (10 uA by default, `make IIN=1u` for another current, with M from the range rule); it prints `n_code`, the N of the first frame, with its range and error. Rows are judged only by `make check`, so `make` holds none of them to a point that it was not written for. `make check` is what CI runs: it builds everything, runs the pytest tests, prints the open items of signoff/pending and then runs `signoff run` on each configuration in signoff/.

The project needs the `signoff` command (installed on the project's machines under /opt/signoff). signoff runs the benches at the specification's corners and with fixed-seed mismatch, holds each figure to its limit, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which is the state of this project until every row is met. Besides signoff, a run needs ngspice 45 with d_cosim and KLU, Verilator, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, KLayout, Magic and Netgen, Python 3 with numpy, scipy, pytest and the klayout module, and the sky130A kit under $PDK_ROOT. `.ci/run` checks for the tools and installs the Python packages.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the conveyor core into build/layout/conveyor_core.gds |
| `make plots` | renders doc/conveyor_core_layout.png from that GDS |
| `make logic` | the controller's self-checking bench and reset test in Icarus (tb/), as the logic bench runs them |
| `make flow` | the controller through the kit's OpenROAD flow for sky130hd (flow/), as the flow bench runs it |
| `make logic-gates` | the controller's bench and reset test on the routed netlist of `make flow`, with the kit's cell models (not part of CI) |
| `make model-sweep CORNER=tt` | one model run at the corner, then every M at every point of a fine current grid into build/model/linearity_CORNER.csv |
| `make datasheet-plots` | doc/error_vs_current.png and doc/wake_waveform.png, after `make check` (needs matplotlib) |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, channel.sp, lagless_amp_adc.sp |
| rtl/ | the controller and its d_cosim wrapper |
| tb/ | the controller's self-checking bench around a charge-balance model of the channel, its reset test, logic.py, the logic bench's command, and gates.py, which runs both on the routed netlist |
| flow/ | the ORFS configuration, constraints and flow.py, the flow bench's command |
| benches/ | the ngspice decks, the shared sensor fixture and whole-macro bench (macro_bench.sp), block benches in benches/blocks/, measure.py, which turns what the convert and wake decks print into figures, noise.py, which weights the `.noise` spectrum by what a frame counts, and zero_noise.sp, the auto-zero's frozen noise sample |
| model/ | the model of a frame's conversion with its Monte Carlo (conversion.py), the model bench's command (bench.py) with its leakage and reset-margin decks, and the long sweep (sweep.py) |
| layout/ | the klayout.db script that draws the conveyor core, and the renderer of its picture |
| signoff/ | the configurations, the locked limits copy, and pending (the open items) |
| tests/ | pytest for the measurement code and the model; tests/cases/ holds our own inputs (canned logs, and in tests/cases/model one log for each run of the model bench), tests/faults/ the planted faults |
| doc/ | datasheet.rst, design_review.rst, notes/ (each design failure met, with cause and fix, the noise estimate, the crossing runs and the recorded attempts), plots/ (the datasheet's plot scripts and plot deck) and the committed PNGs |
