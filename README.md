# lagless-amp-adc

lagless-amp-adc is a current-to-digital macro for one amperometric gas-sensor channel in SKY130. A current conveyor holds the sensor's working electrode (WE) at its bias, and digital input-current modulation passes the mirrored sensor current to a first-order incremental sigma-delta converter for one clock in every M. A frame of 256 clocks gives

    N = 256 * Iin / (M * Iref)

so that Iin = M * Iref * N / 256, with Iref = 350 nA from the system and M = 1, 2, 4, 8, 16 or 32 set on pins. Neither the integrating capacitor nor the clock period enters the result. The channel converts 100 nA to 10 uA and runs from 1.7 to 1.9 V between 0 and 70 C on a 500 kHz clock. It wakes from power-down in time for the host to duty-cycle it: the first integration clock comes 16.7 us after PD falls, and the first frame already meets its error bar (the clean-clone CI run of commit 5422bc4, Results below).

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
| conveyor_amp | ip/conveyor_amp.sp | OTA2, a folded cascode with an lvt input pair, auto-zeroed at every wake through a weak-inversion nulling pair and a 15 pF MIM storage capacitor that a small auxiliary pair charges; Mf's park while RUN is low, at a level set by the frame's range; strong and weak ties from WE to VWE |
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
| PD | in | power-down, active high, asynchronous; N and RANGE are kept |
| RESET_N | in | reset, active low, asynchronous; forces power-down and clears N and RANGE |
| M0 to M2 | in | log2 of M, 0 to 5 (6 and 7 act as 5) |
| N0 to N8 | out | count of the last frame, 0 to 256 |
| RANGE0 to RANGE2 | out | log2 M of the frame that produced N |
| READY | out | high for one clock after every completed frame |

## Power-down and wake

In power-down every bias and both current copies are off, the strong tie holds WE at VWE (the sensor current flows into the VWE line), OTA2's output is parted from Mf's gate and its storage capacitor is shorted. The wake is the auto-zero: OTA2 starts with the tie still closed, so its inputs see exactly the WE and VWE that the tie holds, and the auxiliary pair charges the storage capacitor until OTA2's output sits at Mf's parked gate voltage. When the conveyor takes over there is then almost nothing left for WE to step by.

Edges are rising CLK edges counted from PD falling, so edge k comes (k − 1)·2 to k·2 us after it.

| When | What happens |
|---|---|
| PD falls | biases start; ZERO_N releases the storage capacitor; BIAS_HOLD cuts the NREF filter off its input, so that the reference copy's kick as DUMP comes up does not reach the bias currents during the zero; Mf is parked at the level that PARK1 to PARK3 choose from the M pins |
| falling edge before edge 6 | AZ_N rises: the correction is held and OTA2's output joins Mf's gate |
| edge 6 | hand-over: RUN rises, the park lets go, the strong tie opens and the weak tie closes |
| edge 8 | the weak tie opens and BIAS_HOLD falls; reset clock of the first frame |
| edge 9 | first integration clock, 16 to 18 us after PD falls |

RESET_N powers the analog blocks down as PD does (the channel's power-down input is PD or not RESET_N, through a kit OR gate ahead of the controller) and goes through the same sequence, so the convert bench, which starts from RESET_N, sees the same auto-zero and hand-over as a wake. The design notes in doc/notes/ give the reasons for each step and what went wrong before it (the hand-over at edge 6 because OTA2's zero needs up to 9 us at ss_cold, the park level by range because the double layer's charge at 10 uA depends on it).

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

The tables come from the signoff runs in the clean-clone CI run of commit 5422bc4 on this machine (`.ci/run` with an empty HOME, 28 min 25 s in all and 196 CPU-minutes on 8 cores, of which `make check` took 1703 s). A second clean-clone CI run, of commit b04abc2 with the machine otherwise idle, gave the same figures in 24 min 57 s (`make check` 1495 s, 174 CPU-minutes). The Source column says what each figure was simulated on. "Extracted core" means the whole channel with the conveyor core from its extracted layout (Magic, capacitance only) and the other five analog blocks as sky130 transistors from their SPICE netlists with estimated wire loads, the controller running as its RTL through d_cosim. signoff's own table prints "on the schematic" for these rows, because the other blocks are not drawn. "Schematic" means a block bench on the SPICE netlists, "model" the Python model with its parameters from block runs at the same corner, "RTL" the controller in Icarus, and "routed" the controller after the kit's OpenROAD flow. Mismatch rows take ten fixed-seed samples at tt. The conversion error of a frame is the larger of two, against the mean WE pin current and against the sensor's own current (the pin current less what charges the sensor's double layer), so a charge left on the electrode by the wake shows in it.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Main function at tt, 100 nA to 10 uA | 3 % | 1.45 % | tt, 100 nA | extracted core | met |
| Main function at every corner, 100 nA to 10 uA | 3 % | 1.46 % | ff_hot, 100 nA | extracted core | met |
| Conversion error, M = 32, 10 uA, tt | 1.5 % | 0.21 % | tt | extracted core | met |
| Conversion error, M = 32, 10 uA, every corner | 3 % | 0.64 % | ss_cold | extracted core | met |
| Conversion error, M = 32, 10 uA, mismatch | 3 % | 0.64 % | tt, sample 8 | extracted core | met |
| Conversion error, M = 4, 1 uA, tt | 1.5 % | 0.50 % | tt | extracted core | met |
| Conversion error, M = 4, 1 uA, every corner | 3 % | 0.50 % | tt | extracted core | met |
| Conversion error, M = 4, 1 uA, mismatch | 3 % | 0.52 % | tt, sample 5 | extracted core | met |
| Conversion error, M = 1, 100 nA, every corner | 3 % | 1.46 % | ff_hot | extracted core | met |
| WE deviation through power-down, wake and modulation, 10 uA | 5 mV | 2.64 mV | ff_hot | extracted core | met |
| Wake time to the first frame within its error bar, 100 nA, 1 uA, 10 uA | 20 us | 16.7 us | every corner and current | extracted core | met |
| AVDD current in power-down | 100 nA | 15.9 nA | ff_hot | extracted core | met |
| Active AVDD current less the sensor current and its copy, M = 32, 10 uA | 12 uA | 8.48 uA | tt | extracted core | met |
| Conveyor loop phase margin, 100 nA and 10 uA | 45 deg | 59.3 deg | ff_hot, 10 uA | schematic | met |
| Integrator loop phase margin | 45 deg | 60.7 deg | ff_hot | schematic | met |
| Model against transistors, M = 32, 10 uA | 1 % | 0.50 % | tt | model and extracted core | met |
| Model's worst error, 100 nA to 10 uA, every M, noise at 3 sigma | 3 % | 10.2 % | ff_hot, 1.26 uA, M = 8 | model | missed, out of reach |
| Controller bench failures | 0 | 0 | | RTL | met |
| Controller outputs unknown after reset | 0 | 0 | | RTL | met |
| Controller setup slack, slow and fast, 5% derate | 0 ns | 26.4 ns | | routed | met |
| Controller hold slack, slow and fast, 5% derate | 0 ns | 0.145 ns | | routed | met |
| Controller routing violations | 0 | 0 | | routed | met |
| Stretch: conversion error at M = 32, 10 uA, every corner | 1.5 % | 0.64 % | ss_cold | extracted core | met |
| Stretch: wake time | 5 us | 16.7 us | every corner | extracted core | missed |

The model agrees with the transistors to 0.44 to 0.50% of reading at the three corners (it reads one count more than the frame). Its worst error without noise is 2.48 to 2.93%, at 100 nA and M = 1. With the conveyor's noise estimate at 3 sigma the worst error is 10.06 to 10.18%, at the bottom of the M = 8 range, and the row stands as out of reach after three recorded attempts (design notes "Model noise", first to third attempt). The model's full linearity, every M on 100 points a decade at each corner from the same run's parameters, is recorded in the design note "Model: full linearity over every range", with its one noiseless miss (3.03% at ss_cold, M = 1, between the bench's grid points).

The project's own rows hold the blocks to the error budget:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Copy of the drawn core with its switches, 10 uA, M = 32 | ±0.1 % | +0.306 % | ff_hot (-0.234 % at ss_cold) | extracted | missed, out of reach |
| Copy of the drawn core with its switches over a frame, 100 nA, M = 1 | ±0.3 % | +0.415 % | ff_hot | extracted | missed, out of reach |
| Reference copy against IREF, SUM at VCM ±0.15 V | ±0.2 % | +0.013 % | ff_hot | schematic | met |
| Offset left at WE after auto-zero, OTA2's offset forced to +2 and -2 mV | 20 uV | 3.05 uV | tt | schematic | met |
| OTA2's output against the park voltage as the correction is held | 25 mV | 5.25 mV | ss_cold | schematic | met |
| PD falling to a zero settled within 5 uV | 9 us | 8.56 us | ss_cold | schematic | met |
| Drift of the held correction at WE over a second awake | 1 mV/s | 0.42 mV/s | ff_hot | schematic | met |
| Wake time with the storage node preset to either rail, 100 nA | 20 us | 16.7 us | tt | extracted core | met |
| Wake time after a PD pulse shorter than a clock, 100 nA | 20 us | 16.7 us | tt | extracted core | met |
| Double layer's charge at the first integration clock, 10 uA, M = 32 | 2.5 pC | 3.13 pC | tt | extracted core | missed, out of reach |
| Double layer's charge at the first integration clock, 1 uA, M = 4 | 1 pC | 0.77 pC | tt | extracted core | met |
| Double layer's charge at the first integration clock, 100 nA, M = 1 | 0.25 pC | 0.17 pC | ff_hot | extracted core | met |

The conveyor core's configuration (signoff/conveyor_core.toml) found no DRC violation and an LVS match (37 devices and 8 ports) in the same run. Its DRC ran without density and antenna rules, as signoff notes. Its copy rows miss at the corner extremes. The self-cascoded mains sit in triode, and the cascodes' DIBL turns the difference between the mirror gate and SUM into a copy error whose sign follows the corner. Every change that lowers it adds gate area on the mirror's gate line, and cascodes of twice the length cost the first frame after a 100 nA wake a count, so the rows stand as out of reach (design notes "Core copy", first to third attempt). The conversion rows above are met with the core as drawn.

The charge at 10 uA misses its budget of 2.5 pC by about 0.6 pC. In power-down the strong tie carries the whole sensor current into the VWE line, and the 10 ohm of tie and line leave about 2.7 pC on the double layer at the first integration clock whatever Mf's park does, so the row stands as out of reach after three recorded attempts (design notes "Hand-over charge at 10 uA", first to third attempt). The conversion rows are met with it, because the windows of a 10 uA frame count 3 pC about 5.8 times against 5120 pC (0.35%).

The conveyor's noise is an estimate, since ngspice has no periodic noise analysis and its devices are silent in a transient run. `.noise` across the double layer, weighted by what a frame counts, gives 1.94 to 2.31% of a frame at 1 sigma at 100 nA (M = 1) and 1.08 to 1.17% at 10 uA (M = 32) over the three corners (the model runs of the same CI run), against the 0.3% that the error budget allows. OTA2's input pair and its folding sinks set it. The transient rows above do not contain it, and the model carries it at 3 sigma.

Outside CI, every block bench also ran once at the crossings that the specification's ranges allow (slow and fast transistors, hot, at 1.7 V, passives against transistors, and AVDD 0.2 V above and below DVDD), on commit d450300. No block stopped working, and every row held except OTA2's zero time at slow transistors, 0 C, 1.7 V and low passives, which reads 9.47 us against 9 us while the offset left at the earliest hold stays at 8.0 uV.

The open items, each with its reason, are in signoff/pending: the rows above that stand as out of reach, the noise estimate against its budget, the zero time at that crossing, and the drift of the held correction, which at ff_hot moves a 100 nA reading about 4% a second through the sensor's own resistance. The whole-channel wake runs with OTA2's offset forced, which the design review asked for, ran outside CI and are recorded in the design note "Wake runs with OTA2's offset forced". The datasheet (doc/datasheet.rst) gives the macro's figures for a user.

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
| tb/ | the controller's self-checking bench around a charge-balance model of the channel, its reset test, and logic.py, the logic bench's command |
| flow/ | the ORFS configuration, constraints and flow.py, the flow bench's command |
| benches/ | the ngspice decks, the shared sensor fixture and whole-macro bench (macro_bench.sp), block benches in benches/blocks/, measure.py, which turns what the convert and wake decks print into figures, and noise.py, which weights the `.noise` spectrum by what a frame counts |
| model/ | the model of a frame's conversion (conversion.py), the model bench's command (bench.py) with its leakage deck, and the long sweep (sweep.py) |
| layout/ | the klayout.db script that draws the conveyor core, and the renderer of its picture |
| signoff/ | the configurations, the locked limits copy, and pending (the open items) |
| tests/ | pytest for the measurement code and the model; tests/cases/ holds our own inputs, tests/faults/ the planted faults |
| doc/ | datasheet.rst, design_review.rst, notes/ (each design failure met, with cause and fix, the noise estimate, the crossing runs and the recorded attempts), plots/ (the datasheet's plot scripts and plot deck) and the committed PNGs |
