# Controller: logic bench on the gate-level netlist

The logic bench and the reset test also run on the routed netlist that the flow writes (build/flow/results/sky130hd/controller/base/6_final.v), against the PDK's own cell models. This is not part of CI. It takes two commands:

```
make flow          # python3 flow/flow.py, 2 cores, under 2 minutes
make logic-gates   # python3 tb/gates.py, logs in build/logic-gates
```

tb/gates.py compiles tb/controller_tb.sv and tb/reset_tb.sv in Icarus with the netlist, primitives.v and sky130_fd_sc_hd.v from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog, using `-DFUNCTIONAL -DUNIT_DELAY=#1`. Another netlist can be given as its argument (for example the synthesised 1_2_yosys.v). In these models every flop switches 1 ns after its edge and the gates switch at once. The bench therefore allows outputs 5 ns behind the CLK, PD or RESET_N event that moves them (OUTPUT_LAG), and its model of the channel reads RST after that lag.

The UDP models also swallow pulses shorter than their own 1 ns delay, and they do it unevenly. A 0.3 ns PD pulse cleared some flops of the sequence and left others, which silicon does only below the flops' minimum pulse width. At gate level the bench therefore stretches every PD and RESET_N pulse to at least 1.5 ns (MIN_PULSE). The RTL run keeps its runts down to 1 ps.

## Results

| Netlist | Bench | Result |
|---|---|---|
| 6_final.v, routed | controller_tb | failures = 0 (622 frames checked, 380 aborted; 44 frames had PD or RESET_N within 5 ns of the decision edge, 20 of them published) |
| 6_final.v, routed | reset_tb | reset_unknowns = 0 |
| 1_2_yosys.v of the controller that counted the decisions at the starts of the clocks | controller_tb | failures = 4542, among them 57 glitches on PARK |

The flow printed setup_slack_ns = 27.4068, hold_slack_ns = 0.1097 and route_violations = 0 for the same netlist.

The older controller's glitches come from PARK being decoded from the state register, which synthesis re-encodes one-hot. PARK and BIAS_HOLD are now registers, gated only by the pins' power-down term, and the glitch checks stay quiet on the new netlist.

## Minimum PD and RESET_N widths

PD reaches only the two release flops (sky130_fd_sc_hd__dfrtp_1 and dfrtp_2 in this netlist), which then hold the sequence in reset for at least two clocks. RESET_N also reaches the result and M synchroniser flops directly, including the falling-edge flops (dfrtn_1). The minimum pulse widths on RESET_B in the PDK's Liberty, at the fastest input slew, are:

| Cell | ss, 100 °C, 1.60 V | ss, −40 °C, 1.60 V | tt, 25 °C, 1.80 V |
|---|---|---|---|
| dfrtp_1 | 0.372 ns | 0.416 ns | 0.181 ns |
| dfrtp_2 | 0.481 ns | 0.538 ns | 0.231 ns |
| dfrtn_1 | 0.642 ns | 0.659 ns | 0.311 ns |

So PD needs 0.54 ns and RESET_N 0.66 ns at the slow corners, before the input buffers narrow the pulse. We state 2 ns for both, which also covers the 1.5 ns that the gate-level run was shown with. A shorter pulse can leave the release flops metastable and the sequence partly reset.
