Design review
=============

The plan of lagless-amp-adc was read by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it by hand (headroom, range,
stability, start-up, the logic's sequences and the simulation time) and reported only faults
that they could show. A second reading of the plan added cases C1 to C5. The plan was fixed
before the circuits were drawn. The table keeps each failing case, how much it mattered, what
was changed, and the test or run that covers it now. "Not covered yet" means exactly that: no
run shows the case so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At wake with 10 uA and M = 32, a 100 Ohm tie leaves WE 1 mV low. The sensor's 100 nF
       answers the hand-over step with a spike that the first window weights 32 times, so the
       first frame reads about 4% high.
     - blocks
     - Strong tie of 10 Ohm or less (about 5 Ohm in simulation), OTA2 with at least 80 dB,
       hand-over step budget of 0.15 mV.
     - wake bench at 10 uA (we_deviation, wake_time); convert measures the first frame after
       the controller's own hand-over; the whole-channel wake with OTA2's offset forced to +0.2
       and -0.2 mV ran at tt outside CI (design note "Wake runs with OTA2's offset forced").
   * - R2
     - A mirror sized for matching by area alone has tens of pF on its gate, which 100 nA cannot
       charge in time after wake, so the first frame at 100 nA reads about 6% low.
     - blocks
     - Mirror halves swapped once per window (dynamic element matching) so that small devices
       serve; gate node kept small. At M = 1, where the window is the whole frame, once a
       frame.
     - wake_time at 100 nA; error_m4_1u_mismatch and error_m32_10u_mismatch; blk_core prints the
       copy's missing charge after hand-over (qmiss_pc); the model takes each DEM phase's copy from blk_core runs at the corner.
   * - R3
     - During blanking with the 100 Ohm tie closed, OTA2 rails on its offset and Mf starts far
       from the sensor current when the tie opens.
     - blocks
     - Mf is parked off the rails until hand-over; the strong tie opens and a weak tie of about
       2.5 MOhm closes at hand-over, and the weak tie opens at the reset clock.
     - wake bench at 100 nA, 1 uA and 10 uA; it prints the pin current against the source at
       weak-tie release (release_ratio).
   * - R4
     - At M = 1 the copy equals the pin current by construction, so an error taken against the
       pin current cannot see a disturbed electrode after wake.
     - partly adopted
     - The rows keep the pin current, as the specification allows 5 mV on the electrode. The
       wake bench also prints the first frame's error against the source current and, where
       it runs two frames, the change between them.
     - wake bench (err1_source_pct; settle_pct in the two-frame run of wake_second_frame);
       convert prints err_source_pct.
   * - R5
     - PD reaches the analog blocks at once but the controller only through flops, so a short
       PD pulse between edges dumps Cf while READY still follows with a wrong N.
     - blocks
     - PD sets the controller's power-down state asynchronously and releases it through two
       flops.
     - wake bench (the frame after the last whole one is cut by PD and must not give READY,
       aborted_ready); the logic bench cuts frames with PD pulses of many lengths and phases,
       between edges and just before and after a frame's last edge (logic_bench).
   * - R6
     - The reset level of VOUT and the comparator's trip point differ by the offsets of OTA1 and
       the comparator, which moves the count by 57 LSB/V and was summed linearly.
     - costs margin
     - Reset level half an LSB above the trip point, random terms added as a root sum of squares.
     - mismatch rows; blk_comparator and blk_integrator print the offsets; the model takes the
       reset level from them and its sigma from the budget (model_range).
   * - R7
     - D changes a few ns after the rising edge on which it was also sampled, so a late sample
       adds one LSB or goes metastable.
     - costs margin
     - The controller samples D on the falling edge.
     - convert and wake on the whole channel; the logic bench moves D a few ns after every
       rising edge (logic_bench); the flow times D as a half-period input (flow_setup,
       flow_hold).
   * - R8
     - M taken straight from the pins can read 1 or 32 on a change, the host cannot tell which M
       made N, and READY on a changed N stops for a steady input.
     - minor
     - M through two flops, latched at the reset clock and returned on RANGE; READY for one clock
       after every frame.
     - convert and wake check RANGE against the M that the bench set; the logic bench changes M
       around its latch edge, with the bits apart by fractions of a nanosecond, and checks that
       the frame ran at the M that RANGE names (logic_bench). It found that the synchroniser's
       bits could settle on a third M, so M is now taken only once two samples agree.
   * - R9
     - A standard pfet_01v8 needs 1.35 V of Vsg for 10 uA at ss and 0 C, which does not fit 1.7 V.
     - blocks
     - pfet_01v8_lvt in the mirror and both OTA input pairs.
     - convert at ss_cold; pd_current at ff_hot.
   * - R10
     - About 70 to 100 frame-equivalents at 2 CPU-minutes each leave little of CI's 30 minutes.
     - costs margin
     - One transistor frame is timed and kept under 2 CPU-minutes.
     - the README records the time of one frame; CI prints its own duration.
   * - R11
     - The fixed wake sequence cannot start integrating before 10 us, so the 5 us stretch goal
       cannot be met.
     - minor
     - Recorded as out of reach for this sequence.
     - wake_time_stretch is printed.
   * - R12
     - With OTA2 near 60 dB the conveyor loop crosses over well above 16 kHz at 10 uA, and the
       benches had no pad capacitance on WE.
     - minor
     - OTA2 of at least 80 dB, 2 pF on WE in every bench.
     - conveyor_stability at 100 nA and 10 uA.
   * - C1
     - OTA2's random offset also steps WE at hand-over. With about 0.5 mV sigma the first frame
       at 10 uA and M = 32 moves by about 2.6% per sigma.
     - blocks
     - OTA2 is auto-zeroed at every wake (see R14 to R17). Its raw offset, 0.72 mV sigma in a
       30-sample run of its first auto-zeroed cut, only has to stay inside the nulling pair's
       range.
     - error_m32_10u_mismatch and error_m4_1u_mismatch (ten samples, first frame after the
       hand-over); ota2_zero_residual with the raw offset forced to +2 and -2 mV.
   * - C2
     - The error is taken against the pin current, so a first frame after wake that is wrong
       against the sensor passes. At 100 nA an OTA2 offset of -1 mV would keep Mf off for about
       1 ms.
     - costs margin
     - err_pct is now the larger of the errors against the pin current and against the sensor's
       own current (R13), and OTA2 is auto-zeroed.
     - every convert and wake row. blk_ota2 forces +2 and -2 mV on the conveyor alone; the
       whole-channel wake runs at 100 nA with +2 and -2 mV forced ran at tt outside CI (design
       note "Wake runs with OTA2's offset forced").
   * - C3
     - With PD held low while the supplies rise, nothing resets the controller, so it can start
       mid-frame with both ties open.
     - blocks
     - A RESET_N pin forces the power-down state and clears N and RANGE; PD keeps them. Every
       deck starts with RESET_N low.
     - convert and wake start from RESET_N. The controller's reset test is not written yet.
   * - C4
     - The source resistance of VWE adds to the hand-over step, and the benches returned the
       sensor's far end to VWE, which hid it.
     - costs margin
     - VWE is specified with at most 5 Ohm of source resistance, every bench drives VWE through
       5 Ohm, and the sensor's far end has its own source.
     - every bench through the shared sensor fixture.
   * - C5
     - The conveyor's own noise reaches the count through the sensor capacitance and may take
       about 1.2% rms at 100 nA, which no budget held.
     - costs margin
     - Estimated from .noise (R18).
     - noise_conveyor; the estimate is over its budget and stands in signoff/pending.

Review of the first whole channel
---------------------------------

The first whole channel was run in full and its wake failed. The plan was revised (an
auto-zeroed OTA2, a fixed wake sequence, the error taken against the sensor's own current)
and read again by one reviewer, who worked cases by arithmetic. R13 and R14 come from the
runs, R15 to R21 from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The error taken against the WE pin current hides the charge that the hand-over leaves
       on the double layer. The first frame read 4.3% low against the sensor at 100 nA (tt),
       and -10.3% to +5.5% at 1 uA, M = 4, over ten mismatch samples, while the rows showed
       under 2%.
     - breaks rows
     - err_pct is the larger of the errors against the pin current and against the sensor's
       own current (pin current less the double layer's charging), and Q0 is printed.
     - every convert and wake row; tests/test_measure.py takes the double-layer term in both
       directions, the larger of the two in both orders, and logs that lack it.
   * - R14
     - OTA2's bias lines (about 10 pF on 175 nA) took tens of microseconds after power-down,
       so OTA2 did not regulate at the hand-over.
     - breaks rows
     - OTA2 is auto-zeroed at every wake and sized for start-up and noise. Its sink gate is
       driven by a follower, its tail line follows the sinks, and its folding nodes and load
       gate start from defined levels.
     - wake at 100 nA, 1 uA and 10 uA at every corner (we_deviation, wake_time);
       ota2_zero_time in blk_ota2.
   * - R15
     - The charge left on the double layer at the first integration clock is counted 5.8
       times at M = 32 and once at M = 1, so the first-frame term was under-counted.
     - breaks rows
     - Budget of 2.5, 1 and 0.25 pC at 10 uA, 1 uA and 100 nA. Mf's park follows the
       frame's range, so the hand-over moves little charge. The hand-over is at edge 6,
       the earliest at which the zero has settled at every corner.
     - convert and wake print q0_pc. Q0 at 10 uA is over its budget (README).
   * - R16
     - With OTA2's output on its own storage node, the output sits at the stored voltage and
       not at the gate voltage Mf needs, which multiplies the park current at 100 nA.
     - breaks rows
     - An auxiliary pair holds OTA2's output at the park voltage while it auto-zeroes.
     - ota2_park_step in blk_ota2; wake at 100 nA.
   * - R17
     - With the plain auto-zero loop, the zero's time constant times the drift at WE is the
       storage node's leakage over gm, about 0.5 V/s at WE for a 1 us zero.
     - breaks rows
     - The auxiliary pair takes the loop's speed, so the storage capacitor (15 pF) and the
       nulling ratio (24 to 37) can be large. The correction is held against a matched
       reference whose junctions leak alike, and both walk up, so a correction held for any
       time ends at none, with WE at OTA2's raw offset.
     - ota2_drift (one second at ff_hot), we_held_at_rail (both held nodes at AVDD, 10 uA,
       every corner) and ota2_zero_residual (+2 and -2 mV forced) in blk_ota2.
   * - R18
     - WE's noise at 100 nA was in no budget: a 30 nV/rtHz OTA2 over the 100 nA loop's band
       gives 0.8 to 1.4% of a frame.
     - costs margin
     - Noise estimated from .noise in noise_conveyor and carried to the model. The loop at
       100 nA is not narrowed.
     - noise_conveyor prints the estimate (about 2.2% at 100 nA, 1 sigma), which is over
       the budget; the model adds it at 3 sigma and model_range stands in signoff/pending after
       three recorded attempts (design notes "Model noise").
   * - R19
     - With auto-zero as the power-down state, the storage capacitor sits on an unbiased
       node, leaks to a rail in a long power-down, and takes the gate's level in a short PD
       pulse.
     - breaks rows
     - The storage node is shorted to VWE in power-down and until edge 2 (ZERO_N), so every
       wake starts from the same level.
     - wake_storage_preset (storage node preset to VSS and to AVDD) and wake_short_pd at
       100 nA.
   * - R20
     - loop_conveyor broke the loop at OTA2's input gate and dropped that gate's capacitance
       from WE.
     - costs margin
     - Tian's two-injection method on the GATE wire, the only wire between the amplifier and
       the core.
     - conveyor_stability.
   * - R21
     - The analog controls come from DVDD buffers into gates on AVDD, and the two supplies may
       differ by 0.2 V.
     - costs margin
     - Shown at the crossing runs.
     - The crossings note, runs at tt_avdd_high and tt_avdd_low outside CI.
   * - R22
     - Found while the datasheet was written: the drift budget of the held correction (1 mV/s
       at WE) counted only the current through the double layer. An offset of WE also drives
       current through the sensor's own resistance, 10 nA per mV in the Randles cell, so at
       the 0.104 mV/s measured at ff_hot a 100 nA reading moves about 1.0% a second awake,
       and by 7% for each 0.72 mV of OTA2's offset once the correction has gone (about 20 s
       at 70 C).
     - costs the host
     - None in this design. The datasheet tells the host to pulse PD at least every 10 s when
       it reads low currents hot, and the item stands in signoff/pending.
     - ota2_drift (one second at ff_hot only); signoff/pending (drift_low_current).

Review of the built specification and of the noise revision
-----------------------------------------------------------

Once the whole specification was built, its netlists, layout script, controller, model and
measurement code were read, and the figures behind the noise were run again. The noise proved
to be the largest gap between what the rows showed and what a reading does, and the plan was
revised with two loop bands, a quiet OTA2 and an averaged auto-zero. R23 to R36 come from that
reading, R37 to R41 from one more reviewer who worked the revision by arithmetic, and R42
from a run of the first wake after power-up. The quiet
OTA2, the fine auto-zero phase, the mirror swapped with its cascodes and the frame band are not
built yet, so the cases that they answer are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The correction held when AZ_N rises keeps a sample of OTA2's noise, and WE steps by it
       at the hand-over: 36, 30 and 47 uV rms at WE at tt, ss_cold and ff_hot, 3.2 to 5% of a
       first 100 nA frame at 1 sigma. No noiseless bench could see it.
     - breaks rows
     - zero_noise estimates it from .noise of the storage capacitor in the auto-zero state
       over the nulling ratio that the same deck measures, and the model puts it on the double
       layer at the hand-over. The quiet OTA2 and the fine phase that bring it under 6 uV are
       not built yet.
     - zero_noise (figures only; its rows come with the quiet conveyor); the model bench prints
       the sample at four currents and carries it in model_range; design note "Conveyor: the
       frozen auto-zero sample".
   * - R24
     - N counted the decisions at the starts of the 256 clocks, so the last clock's charge was
       never counted and the quantisation error at M = 1 spanned -1.38 to +0.21 counts.
     - costs margin
     - N counts the decisions at the ends of the clocks. RST now shorts Cf from the middle of
       the reset clock, after the comparator's last decision, and N changes at the end of the
       reset clock.
     - logic bench, half codes at both ends of every band (275 failures on the old controller);
       the model's count tests; convert at 100 nA.
   * - R25
     - The model read one count above the transistors in 16 of 18 frames, and agreement was
       checked only at 10 uA, M = 32.
     - breaks rows
     - The lost count was the reset margin. The comparator's kick on the channel's 0.3 pF VCM
       moved its trip point 13 mV below the blk_comparator figure, so VOUT reset 1.25 LSB
       above it. VCM now has 5 pF and OTA1's INN is wider, which puts the margin near half
       an LSB, and the model reads the margin from the integrator and comparator on the bias
       block's own VCM.
     - model_agreement, model_agreement_1u and model_agreement_100n; design note "Bias: the
       comparator's kick on VCM took a count from every frame".
   * - R26
     - Model terms came from budget limits: q0 from the rows' bounds, the auto-zero residue
       counted on top of it, the reset margin's sigma of 3 mV from the budget.
     - costs margin
     - q0 comes from the three transistor frames at the corner (the residue is inside it),
       the margin's sigma from eight mismatch samples of model/reset_level.sp, Cf from the
       integrator bench, and every parameter is printed by the model bench.
     - tests/test_model.py reads canned block logs in tests/cases/model and checks each
       parameter against a hand calculation.
   * - R27
     - The worst error added random terms linearly, and noise after quantisation.
     - costs margin
     - A fixed-seed Monte Carlo of 20 000 frames a point injects the reset offset, the frozen
       sample and the frame noise where each acts, with the quantiser in the loop, and takes
       the 99.73rd percentile, for first frames and for later ones.
     - model_range; the model bench's worst_later_err_pct; tests/test_model.py.
   * - R28
     - 18 of 21 planted one-line faults in the model passed its tests, because every test
       term was zero or symmetric.
     - costs margin
     - Known-answer tests with unequal, non-zero values for every term.
     - tests/test_model.py; 123 of 126 one-line mutants caught, the three others equivalent
       (design note "Model: known-answer tests").
   * - R29
     - At M > 1 the counted noise behaves as kT/C on GATE, so more OTA2 current does not lower
       it, and capacitance at GATE slows the hand-over.
     - breaks rows
     - Two loop bands: the wide band through the hand-over, a frame band joined at GATE's own
       voltage for the frames. Not built yet.
     - Not covered yet. noise_conveyor's estimate is carried by the model and stands in
       signoff/pending (noise_budget).
   * - R30
     - DEM swaps only the mirror's mains, and the self-cascodes and crossbar stay on their
       sides.
     - costs margin
     - Each half swaps with its own cascode, and the layout interleaves the cascodes with end
       dummies. Not built yet.
     - Not covered yet. core_copy_10u and core_copy_100n stand out of reach in
       signoff/pending.
   * - R31
     - OTA2's tail and sinks follow 0.42 um-wide feeds whose threshold shift breaks their
       ratios, so its pair runs at 0.52 uA a side.
     - costs margin
     - Tail, sinks and feeds from one unit device, sized by count. Not built yet.
     - Not covered yet.
   * - R32
     - A PD edge near the frame's last edge could load a half-updated N, and a runt PD could
       leave the ties and RUN out of step with the state.
     - breaks rows
     - The sequence leaves power-down only through the release flops. The tally is staged,
       one flop decides whether the frame ran whole, and N loads a half clock later. Every
       control is a register recomputed from the next state at each edge.
     - logic bench, PD and RESET_N within 1 ps to 2 ns of the frame's last edges and runts
       there (767 and 672 failures on the old controller), also on the routed netlist (design
       note "Controller: logic bench on the gate-level netlist").
   * - R33
     - RESET_N did not reach the analog blocks, so a channel held in reset drew its active
       current.
     - costs margin
     - The channel's power-down input is PD or not RESET_N, through a kit OR gate.
     - pd_current_reset (convert with RESET_N held low and PD low).
   * - R34
     - BIAS_HOLD and PARK were decoded from the state register, which synthesis re-encodes,
       and N and READY changed on the same edge.
     - minor
     - Both are registers, and N is stable half a clock before READY rises.
     - logic bench; its glitch checks found 57 PARK glitches on the old controller's
       synthesised netlist and none on the new one.
   * - R35
     - `make` exited 1 on a clean clone, because it judged every convert row at 10 uA.
     - costs margin
     - `make` runs one conversion and prints N, its range and its error. Rows are judged by
       `make check` alone.
     - `make` on a clean clone of commit bf8fe36, which printed n_code = 229 for 10 uA and
       exited 0.
   * - R36
     - blk_core held SUM at AVDD/2 from an ideal source, and loop_conveyor used an ideal IB2,
       SUM and DUMP.
     - minor
     - SUM comes from the integrator held in reset on the bias block's IB1 and VCM, and IB2
       and DUMP from the bias and reference blocks.
     - blk_core, loop_conveyor; design note "Core: the copy with SUM where the channel holds
       it".
   * - R37
     - A quiet OTA2 at 3 uA a side breaks the active row.
     - breaks rows
     - OTA2 at most 7 uA in all, its pair near 2 uA a side. Not built yet.
     - Not covered yet (active_current holds the present OTA2).
   * - R38
     - Joining the frame band at the first frame's reset clock at 100 nA turns GATE's
       unfinished hand-over into a WE offset of about 19 uV.
     - breaks rows
     - The band joins at the second frame's reset clock at M = 1. Not built yet.
     - Not covered yet.
   * - R39
     - More OTA2 transconductance raises the wide band's 10 uA crossover to a point with about
       20 degrees of margin.
     - breaks rows
     - GATE's capacitance scales with OTA2's transconductance. Not built yet.
     - Not covered yet (conveyor_stability holds the present OTA2).
   * - R40
     - 15 nV/rtHz is out of reach within the active row, and a 6 us first-order fine zero
       leaves 5.4 to 7.1 uV.
     - costs margin
     - The frozen sample's budget is 6 uV, a floor set by the wake's time and the active row.
     - Not covered yet (zero_noise prints the present sample).
   * - R41
     - The error table did not close at 100 nA, the model added the auto-zero residue on top
       of the measured q0, and the Monte Carlo would have cost 7 CPU-minutes a corner.
     - breaks rows
     - First and later frames are budgeted apart, q0 holds the residue, and the Monte Carlo
       is vectorised across its frames.
     - model_range (first frames) and worst_later_err_pct (later frames); the model bench's
       run time in CI.
   * - R42
     - The NREF filter charges from IREF alone, so a wake soon after power-up ran its first
       frame on low biases (8 to 11% at tt).
     - costs the host
     - PD or RESET_N held 200 us after the supplies rise.
     - wake_after_powerup.
