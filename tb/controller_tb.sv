// Self-checking bench of the conversion controller around a charge-balance model of the channel
`timescale 1ns/1ps

module controller_tb;

    // Charge is counted in steps of 1/512 nA over one clock, so that every half code of every
    // M is a whole number of steps.
    localparam longint STEPS_PER_NA = 512;
    localparam longint IREF         = 350 * STEPS_PER_NA;
    localparam longint HALF_LSB     = IREF / 2;
    localparam int     PERIOD       = 2000;     // ns, 500 kHz
    localparam int     HANDOVER     = 6;
    localparam int     CLOCK_LIMIT  = 400000;
    localparam int     PRINT_LIMIT  = 40;

    // PD or RESET_N this close to the falling edge in the reset clock may or may not stop the
    // frame's publication, and a release this close to a rising edge may or may not count it.
    localparam realtime DECIDE_WINDOW  = 5.0;
    localparam realtime RELEASE_WINDOW = 2.0;

    // Outputs of a gate-level netlist settle this long after the event that moves them, and its
    // cell models swallow PD and RESET_N pulses shorter than their own delays, which the
    // shortest pulses then respect.
`ifdef OUTPUT_LAG
    localparam realtime LAG = `OUTPUT_LAG;
`else
    localparam realtime LAG = 0.0;
`endif
`ifdef MIN_PULSE
    localparam realtime SHORTEST = `MIN_PULSE;
`else
    localparam realtime SHORTEST = 0.0;
`endif

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       pd = 1'b0;
    logic [2:0] m_sel = 3'd0;
    logic       d = 1'b0;

`include "controller_dut.svh"

    int failures = 0;
    int frames_checked = 0;
    int frames_aborted = 0;
    int frames_undecided = 0;
    int frames_undecided_published = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // clock and its bound in simulated cycles
    int clocks = 0;
    always #(PERIOD / 2) clk = ~clk;

    function automatic int m_of(input int code);
        return 1 << ((code > 5) ? 5 : code);
    endfunction

    function automatic int clamp_code(input int code);
        return (code > 5) ? 5 : code;
    endfunction

    function automatic longint na(input real current);
        return longint'(current * STEPS_PER_NA);
    endfunction

    // Ideal incremental loop. The reset leaves the integrator half an LSB on the side where the
    // comparator reads 0, and N counts the decisions at the ends of clocks 1 to 256.
    function automatic int ideal_count(input longint current, input int code);
        int     m = m_of(code);
        longint charge = -HALF_LSB;
        bit     decision = 0;
        int     count = 0;
        for (int j = 1; j <= 256; j++) begin
            charge  += (((j - 1) % m == 0) ? current : 0) - (decision ? IREF : 0);
            decision = charge > 0;
            count   += decision;
        end
        return count;
    endfunction

    function automatic longint frame_charge(input longint current, input int code);
        return (256 / m_of(code)) * current;
    endfunction

    // channel model
    longint iin = 100 * STEPS_PER_NA;
    longint charge = -HALF_LSB;
    longint model_charge_in = 0;
    int     model_decisions = 0;
    longint model_residue = 0;
    longint closed_charge_in = 0;
    int     closed_decisions = 0;
    longint closed_residue = 0;
    bit     mod_mid = 0, d_mid = 0;
    bit     period_clean = 0;
    int     d_seed = 11;
    int     d_delay_ps;

    always @(negedge clk) begin
        mod_mid = mod;
        d_mid   = d;
    end

    // Cf is shorted while RST is low, which PD forces at once
    always @(negedge int_reset_n) period_clean = 0;

    // The closed sums stand as the last clean period left them, which at the frame's check is
    // the end of clock 256.
    always @(posedge clk) begin
        if (period_clean) begin
            charge          += (mod_mid ? iin : 0) - (d_mid ? IREF : 0);
            model_charge_in += mod_mid ? iin : 0;
            model_decisions += (charge > 0);
            model_residue    = charge - ((charge > 0) ? IREF : 0);
            closed_charge_in = model_charge_in;
            closed_decisions = model_decisions;
            closed_residue   = model_residue;
        end else begin
            charge          = -HALF_LSB;
            model_charge_in = 0;
            model_decisions = 0;
            model_residue   = 0;
        end

        // comparator: D follows a few ns after the edge
        if (cmp_en === 1'b1) begin
            d_delay_ps = 1000 + $unsigned($random(d_seed)) % 24000;
            d <= #(d_delay_ps / 1000.0) (charge > 0);
        end

        #(LAG + 1.0) period_clean = (int_reset_n === 1'b1);
    end

    // reference sequence
    // e counts rising edges since the release of power-down. Integration clock j of a frame
    // follows edge e with p = (e - 9) % 257 = j - 1, and p = 256 is the next reset clock.
    bit   awake = 0;
    bit   release_unsure = 0;
    int   e = 0;
    int   p = -1;
    event ref_edge;
    event frame_closed;
    event frame_done;

    int   m_before = 0;
    int   m_change_clock = -100;
    bit [5:0] frame_mask = 0;
    bit [5:0] next_mask  = 0;
    bit   frame_failed = 0;
    longint frame_iin = 0;
    bit   frame_iin_changed = 0;
    logic last_dem = 0;
    int   halves_phase0 = 0;
    int   halves_phase1 = 0;

    // A frame that ran whole to the edge that ends clock 256 (E0) is published at the end of
    // the reset clock (E1), unless PD or RESET_N comes before the falling edge between (Fr) or
    // RESET_N comes after it. READY follows from the falling edge after E1 for one clock.
    bit       closing = 0;
    bit       closing_unsure = 0;
    bit       publish_unsure = 0;
    bit       published = 0;
    int       close_clock = -100;
    realtime  close_time = 0;
    bit [5:0] close_mask;
    bit       close_failed;
    longint   close_iin;
    bit       close_iin_changed;
    int       close_halves0, close_halves1;
    int       n_expected = 0;
    int       range_expected = 0;

    function automatic bit [5:0] latch_candidates();
        bit [5:0] mask = 6'd0;
        mask[clamp_code(m_sel)] = 1'b1;
        if (clocks - m_change_clock <= 4)
            mask[clamp_code(m_before)] = 1'b1;
        return mask;
    endfunction

    task automatic close_frame();
        closing           = 1;
        closing_unsure    = 0;
        close_clock       = clocks;
        close_time        = $realtime;
        close_mask        = frame_mask;
        close_failed      = frame_failed;
        close_iin         = frame_iin;
        close_iin_changed = frame_iin_changed;
        close_halves0     = halves_phase0;
        close_halves1     = halves_phase1;
        -> frame_closed;
    endtask

    always @(posedge pd or negedge reset_n) begin
        if (pd || !reset_n) begin
            if (awake && e >= 9 && p < 256) frames_aborted++;
            awake          = 0;
            release_unsure = 0;
            if (closing) begin
                realtime decide;
                decide = close_time + PERIOD / 2;
                if ($realtime < decide - DECIDE_WINDOW) begin
                    closing = 0;
                    frames_aborted++;
                end else if ($realtime <= decide + DECIDE_WINDOW) begin
                    closing_unsure = 1;
                end else if (!reset_n) begin
                    closing = 0;
                end
            end
        end
        if (!reset_n) begin
            publish_unsure = 0;
            published      = 0;
            n_expected     = 0;
            range_expected = 0;
        end
    end

    // RESET_N clears the M synchroniser, so PARK follows the pins two edges late
    int sync_clear_clock = -100;
    always @(posedge reset_n) sync_clear_clock = clocks;

    function automatic realtime since_rising_edge();
        realtime since = $realtime - PERIOD / 2;
        return since - $floor(since / PERIOD) * PERIOD;
    endfunction

    always @(negedge pd or posedge reset_n) begin
        if (!pd && reset_n) begin
            realtime phase;
            phase          = since_rising_edge();
            awake          = 1;
            e              = 0;
            p              = -1;
            release_unsure = phase <= RELEASE_WINDOW || phase >= PERIOD - RELEASE_WINDOW;
        end
    end

    // A release at a rising edge may start the count one edge early or late; AZ_N, which rises
    // half a clock ahead of the hand-over edge, tells which.
    always @(posedge az_n) begin
        if (release_unsure && awake) begin
            e              = HANDOVER - 1;
            release_unsure = 0;
        end
    end

    always @(iin) if (awake && e >= 9 && p != 256) frame_iin_changed = 1;

    always @(posedge clk) begin
        clocks++;
        if (clocks > CLOCK_LIMIT) begin
            $display("FAIL: no end after %0d clocks", CLOCK_LIMIT);
            $fatal(1, "clock limit");
        end
        if (awake) begin
            e++;
            if (e >= 9) p = (e - 9) % 257;
            if (e >= 265 && p == 256) close_frame();
            if (e == 8 || (e >= 9 && p == 256)) next_mask = latch_candidates();
            if (e >= 9 && p == 0) begin
                frame_mask        = next_mask;
                frame_failed      = 0;
                frame_iin         = iin;
                frame_iin_changed = 0;
                halves_phase0     = 0;
                halves_phase1     = 0;
            end
        end
        -> ref_edge;
    end

    function automatic bit window_of(input int code, input int j);
        return ((j - 1) % m_of(code)) == 0;
    endfunction

    // DEM after the swaps up to the given half of clock j; one swap mid-clock after every
    // window, and at M = 1 one swap a frame, in the clock with index 128
    function automatic bit dem_of(input int code, input int j, input bit half);
        int m = m_of(code);
        int last = half ? j : j - 1;
        int swaps;
        if (m == 1) swaps = (last >= 129) ? 1 : 0;
        else        swaps = (last >= 2) ? (last - 2) / m + 1 : 0;
        return swaps[0];
    endfunction

    function automatic bit [2:0] park_of(input int code);
        case (code)
            0:       return 3'b000;
            1, 2:    return 3'b001;
            3, 4:    return 3'b010;
            default: return 3'b100;
        endcase
    endfunction

    task automatic expect_bit(input string name, input logic actual, input bit wanted);
        if (actual !== wanted)
            fail($sformatf("%s is %b, expected %b (e = %0d, p = %0d)", name, actual, wanted, e, p));
    endtask

    // checks at mid-half
    task automatic check_half(input bit half);
        bit integrating = awake && e >= 9 && p < 256;
        bit reset_clock = awake && (e == 8 || (e >= 9 && p == 256));
        bit frame_end   = awake && e >= 9 && p == 256;
        int j = p + 1;

        // result, half a clock after the end of the reset clock
        if (closing && !half && clocks == close_clock + 1) begin
            closing = 0;
            frames_undecided += closing_unsure;
            if (closing_unsure && n === 9'(n_expected) && range_code === 3'(range_expected))
                publish_unsure = 1;
            else begin
                frames_undecided_published += closing_unsure;
                published = 1;
                check_result();
            end
        end
        if (publish_unsure && half && clocks == close_clock + 1) begin
            publish_unsure = 0;
            if (ready === 1'b1) begin
                frames_undecided_published++;
                published = 1;
                check_result();
            end
        end
        if (published && clocks >= close_clock + 3) published = 0;

        if (!release_unsure) begin
            expect_bit("AZ_N",     az_n,     awake && (e >= HANDOVER || (e == HANDOVER - 1 && half)));
            expect_bit("TIE_N",    tie_n,    awake && e >= HANDOVER);
            expect_bit("RUN",      run,      awake && e >= HANDOVER);
            expect_bit("WEAK_TIE", weak_tie, awake && e >= HANDOVER && e < 8);
        end
        expect_bit("ZERO_N",    zero_n,    awake);
        expect_bit("BIAS_HOLD", bias_hold, awake && e < 8);
        expect_bit("CMP_EN",    cmp_en,    awake && (e >= 9 || (e == 8 && half)));
        expect_bit("RST_N",     int_reset_n, integrating || (frame_end && !half));
        expect_bit("READY",     ready,     published && reset_n
                                           && ((clocks == close_clock + 1 && half)
                                               || (clocks == close_clock + 2 && !half)));

        if (!awake) begin
            expect_bit("MOD", mod, 0);
            expect_bit("DEM", dem, 0);
            if (park !== 3'b000) fail($sformatf("PARK is %b in power-down", park));
        end else if (clocks - m_change_clock >= 4 && clocks - sync_clear_clock >= 4
                     && park !== park_of(clamp_code(m_sel))) begin
            fail($sformatf("PARK is %b for M code %0d", park, m_sel));
        end

        if (awake && !integrating) begin
            expect_bit("MOD", mod, 0);
            if (!frame_end || half) expect_bit("DEM", dem, 0);
            else if (dem !== last_dem) fail("DEM moved at the end of the frame");
        end

        // MOD and DEM against every M the frame may have latched
        if (integrating && !frame_failed) begin
            bit [5:0] mask_in = frame_mask;
            for (int code = 0; code < 6; code++)
                if (frame_mask[code] && (mod !== window_of(code, j) || dem !== dem_of(code, j, half)))
                    frame_mask[code] = 1'b0;
            if (frame_mask == 0) begin
                frame_failed = 1;
                fail($sformatf("MOD %b and DEM %b in clock %0d, half %0d, fit no M of %b",
                               mod, dem, j, half, mask_in));
            end
            if (mod === 1'b1 && dem === 1'b0) halves_phase0++;
            if (mod === 1'b1 && dem === 1'b1) halves_phase1++;
        end
        if (integrating && half) last_dem = dem;

        // N and RANGE hold between results, and a result whose publication is open may be
        // either the old word or the new one
        if (!publish_unsure && (n !== 9'(n_expected) || range_code !== 3'(range_expected))) begin
            fail($sformatf("N, RANGE = %0d, %0d moved from %0d, %0d", n, range_code,
                           n_expected, range_expected));
            n_expected     = n;
            range_expected = range_code;
        end
    endtask

    task automatic check_result();
        int code = range_code;
        longint count = n;
        int ideal;
        longint total;
        frames_checked++;
        if (^{n, range_code} === 1'bx) begin
            fail("N or RANGE unknown after a frame");
            return;
        end
        n_expected     = n;
        range_expected = range_code;
        -> frame_done;

        if (close_failed) return;
        if (code > 5 || !close_mask[code]) begin
            fail($sformatf("RANGE %0d does not tell the frame's M (candidates %b)", code, close_mask));
            return;
        end
        if (close_iin_changed) begin
            fail("stimulus changed the current inside a frame");
            return;
        end

        // the model's own charge sum closes on N
        if (count != closed_decisions || count * IREF != -HALF_LSB + closed_charge_in - closed_residue)
            fail($sformatf("N = %0d against %0d decisions and a charge sum of %0d, residue %0d",
                           count, closed_decisions, closed_charge_in, closed_residue));

        ideal = ideal_count(close_iin, code);
        if (count != ideal)
            fail($sformatf("N = %0d at %0.4f nA, M = %0d, expected %0d", count,
                           real'(close_iin) / STEPS_PER_NA, m_of(code), ideal));

        // in range, N lies within half a count of the charge, N - 1/2 <= Q/Iref < N + 1/2
        total = frame_charge(close_iin, code);
        if (close_iin <= m_of(code) * IREF
            && (2 * (count * IREF - total) < -IREF || 2 * (count * IREF - total) >= IREF))
            fail($sformatf("N = %0d for %0.4f counts at M = %0d", count,
                           real'(total) / IREF, m_of(code)));

        // equal window time in each DEM phase; at M = 1 the swap splits clock 128 into halves
        if (m_of(code) == 1 ? (close_halves0 != 257 || close_halves1 != 255)
                            : (close_halves0 != close_halves1))
            fail($sformatf("window halves in DEM phases %0d and %0d at M = %0d",
                           close_halves0, close_halves1, m_of(code)));
    endtask

    always @(posedge clk) #(PERIOD / 4) check_half(0);
    always @(negedge clk) #(PERIOD / 4) check_half(1);

    // outputs change only on a clock edge or on PD and RESET_N
    realtime last_event = 0;
    always @(clk or pd or reset_n) last_event = $realtime;
    always @(zero_n or park or bias_hold or az_n or tie_n or weak_tie or run or int_reset_n
             or mod or dem or cmp_en or n or range_code or ready)
        if ($realtime - last_event > LAG) fail("an output moved between events");

    // BIAS_HOLD and PARK never pulse within one instant
    realtime hold_moved = -1.0;
    realtime park_moved [3] = '{-1.0, -1.0, -1.0};
    always @(bias_hold) begin
        if ($realtime == hold_moved) fail("BIAS_HOLD glitched");
        hold_moved = $realtime;
    end
    for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : park_watch
        always @(park[bit_index]) begin
            if ($realtime == park_moved[bit_index]) fail($sformatf("PARK[%0d] glitched", bit_index));
            park_moved[bit_index] = $realtime;
        end
    end

    // N is stable for half a clock before READY rises. The check waits a ps, so that N moving
    // in the same instant as READY is seen.
    realtime result_moved = -1.0e9;
    always @(n or range_code) result_moved = $realtime;
    always @(posedge ready) begin
        realtime rose;
        rose = $realtime;
        #0.001;
        if (rose - result_moved < PERIOD / 2 - LAG)
            fail($sformatf("READY rose %0.3f ns after N moved", rose - result_moved));
    end

    // stimulus
    int seed = 20;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic set_m(input int code);
        m_before       = m_sel;
        m_change_clock = clocks;
        m_sel          = 3'(code);
    endtask

    // Bits that rise move slightly ahead of bits that fall, or behind, so a flop sampling between
    // them takes a mixed word, as a metastable synchroniser bit could resolve.
    task automatic set_m_skewed(input int code, input bit rise_first, input realtime skew);
        bit [2:0] rising  = 3'(code) & ~m_sel;
        bit [2:0] falling = ~3'(code) & m_sel;
        m_before       = m_sel;
        m_change_clock = clocks;
        m_sel = rise_first ? (m_sel | rising) : (m_sel & ~falling);
        #(skew);
        m_sel = 3'(code);
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(ref_edge);
    endtask

    // lands `offset` ns after the edge that begins clock index `index` of a running frame
    task automatic wait_frame_clock(input int index, input realtime offset);
        do @(ref_edge); while (!(awake && e >= 9 && p == index));
        #(offset);
    endtask

    task automatic wait_result();
        @(frame_done);
        #10;
    endtask

    // the reset clock after a whole frame, where the next frame's current is set
    task automatic wait_close();
        @(frame_closed);
        #10;
    endtask

    task automatic sleep_for(input realtime length);
        pd = 1;
        #((length < SHORTEST) ? SHORTEST : length);
        pd = 0;
    endtask

    task automatic reset_for(input realtime length);
        reset_n = 0;
        #((length < SHORTEST) ? SHORTEST : length);
        reset_n = 1;
    endtask

    // Keeps PD and RESET_N moves half a ns clear of rising edges, for the cases that are not
    // about those edges.
    task automatic clear_of_edges();
        realtime phase = since_rising_edge();
        if (phase < 0.5)               #(0.5 - phase);
        else if (phase > PERIOD - 0.5) #(PERIOD - phase + 0.5);
    endtask

    task automatic set_pd(input bit level);
        clear_of_edges();
        pd = level;
    endtask

    longint currents [$];

    string section_names [$];
    int    section_start [$];

    task automatic section(input string name);
        section_names.push_back(name);
        section_start.push_back(failures);
        $display("section %s at %0.3f us, %0d failures so far", name, $realtime / 1000.0, failures);
    endtask

    // PD, then frames back to back at the queued currents and M code, then one frame more
    // at the last current, because a repeated code still brings READY
    task automatic run_currents(input int code);
        #(3 * PERIOD + random_below(PERIOD - 2) + 1);
        set_pd(1);
        #(3 * PERIOD);
        set_m(code);
        iin = currents[0];
        #(3 * PERIOD + random_below(PERIOD - 2) + 1);
        set_pd(0);
        for (int k = 0; k < currents.size(); k++) begin
            wait_close();
            if (k + 1 < currents.size()) iin = currents[k + 1];
        end
        wait_close();
        wait_result();
    endtask

    task automatic sweep_range(input int code);
        int full_scale = m_of(code) * 350;
        int top = (full_scale < 10000) ? full_scale : 10000;
        currents.delete();
        currents.push_back(na(100));
        for (int step = 1; step <= 6; step++)
            currents.push_back(na(100 + (top - 100) * step * step / 36));
        currents.push_back(na(100 + random_below(top - 99)));
        currents.push_back(na(100 + random_below(top - 99)));
        if (top < 10000) currents.push_back(na(10000));
        run_currents(code);
    endtask

    // Half codes and one step either side, at both ends of the band where the range rule
    // picks M (100 nA or 0.45*M*Iref up to 0.9*M*Iref or 10 uA)
    task automatic half_codes(input int code);
        int  m = m_of(code);
        real ends [2];
        ends[0] = (code == 0) ? 100.0 : 0.45 * m * 350;
        ends[1] = (0.9 * m * 350 < 10000.0) ? 0.9 * m * 350 : 10000.0;
        currents.delete();
        foreach (ends[k]) begin
            int whole = int'($floor(ends[k] * 256 / (m * 350.0)));
            longint half_code = (2 * whole + 1) * m * 350;
            if (half_code > na(10000)) half_code = (2 * whole - 1) * m * 350;
            currents.push_back(half_code);
            currents.push_back(half_code - 1);
            currents.push_back(half_code + 1);
        end
        run_currents(code);
    endtask

    // PD just before the edge that would end a frame
    task automatic pulse_before_last_edge(input realtime lead, input realtime length);
        int index = 255 - int'($floor(lead / PERIOD));
        realtime offset = PERIOD * (256 - index) - lead;
        wait_frame_clock(index, offset);
        sleep_for(length);
    endtask

    task automatic change_m_near_latch(input int code, input int edges_before, input realtime offset,
                                       input bit skewed, input bit rise_first);
        if (offset < 0) wait_frame_clock(255 - edges_before, PERIOD + offset);
        else            wait_frame_clock(256 - edges_before, offset);
        if (skewed) set_m_skewed(code, rise_first, 0.6);
        else        set_m(code);
        wait_result();
        wait_result();
    endtask

    // A PD or RESET_N pulse whose leading edge lands `offset` ns from E0, Fr or E1 of a frame.
    // Long pulses end mid-period; runts of a few ps to a fraction of a ns end near the edge.
    task automatic pulse_at_frame_edge(input int target, input realtime offset, input bit on_reset,
                                       input realtime length);
        wait_frame_clock(255, PERIOD * (2 + target) / 2 + offset);
        if (on_reset) reset_for(length);
        else          sleep_for(length);
    endtask

    int  from_code [11] = '{3, 4, 0, 5, 1, 2, 7, 6, 0, 3, 5};
    int  to_code   [11] = '{4, 3, 5, 0, 2, 1, 6, 0, 7, 4, 2};
    real lead_time [8]  = '{0.5, 1.0, 5.0, 999.0, 1001.0, 1999.0, 2001.0, 3999.0};
    real edge_offset [11] = '{-2.0, -0.5, -0.1, -0.005, -0.001, 0.0, 0.001, 0.005, 0.1, 0.5, 2.0};
    real runt_length [4]  = '{0.001, 0.005, 0.1, 0.5};
    string edge_name [3]  = '{"E0", "Fr", "E1"};

    initial begin

        // reset, then the controller's own wake at M = 1
        #(2 * PERIOD + 137);
        reset_n = 1;
        wait_result();
        wait_result();

        // conversions over the range at every M, frames back to back
        section("sweep");
        for (int code = 0; code < 8; code++) sweep_range(code);

        // half codes at the ends of every band, 73.5 counts at M = 1 among them
        section("half codes");
        for (int code = 0; code < 6; code++) half_codes(code);

        // RESET_N mid-frame clears the result and wakes again
        section("reset mid-frame");
        wait_frame_clock(100, 321);
        reset_n = 0;
        #(3 * PERIOD + 0.7);
        reset_n = 1;
        wait_result();

        // PD just before the edge that would end a frame
        section("PD before the last edge");
        wait_close();
        set_m(2);
        iin = na(1000);
        wait_result();
        foreach (lead_time[k]) begin
            pulse_before_last_edge(lead_time[k], 0.3);
            wait_result();
            pulse_before_last_edge(lead_time[k], lead_time[k] + 40.0);
            wait_result();
            pulse_before_last_edge(lead_time[k], 1500.0);
            wait_result();
        end

        // PD and RESET_N at and around the edges that close a frame, leading edges first and
        // then runts
        section("PD and RESET_N at the frame's edges");
        wait_close();
        set_m(0);
        iin = na(201);
        wait_result();
        for (int target = 0; target < 3; target++)
            foreach (edge_offset[k])
                for (int on_reset = 0; on_reset < 2; on_reset++) begin
                    pulse_at_frame_edge(target, edge_offset[k], on_reset, 3 * PERIOD + 700.0);
                    wait_result();
                end

        section("runts at the frame's edges");
        for (int target = 0; target < 3; target++)
            foreach (edge_offset[k])
                for (int on_reset = 0; on_reset < 2; on_reset++) begin
                    pulse_at_frame_edge(target, edge_offset[k], on_reset,
                                        runt_length[(k + on_reset) % 4]);
                    wait_result();
                end

        // releases at and around rising edges
        section("releases at rising edges");
        foreach (edge_offset[k])
            for (int on_reset = 0; on_reset < 2; on_reset++) begin
                wait_frame_clock(40, 700.0);
                if (on_reset) reset_n = 0;
                else          pd = 1;
                #(4 * PERIOD - 700.0 + edge_offset[k]);
                reset_n = 1;
                pd      = 0;
                wait_result();
            end

        // runts of PD and RESET_N at any phase; every control must agree with the state one
        // clock later, which the checks at every half period see
        section("random runts");
        for (int k = 0; k < 120; k++) begin
            realtime length;
            length = runt_length[random_below(4)];
            #(random_below(40 * PERIOD) + random_below(1000) / 1000.0);
            if (random_below(2)) reset_for(length);
            else                 sleep_for(length);
            if (k % 8 == 7) wait_result();
        end
        wait_result();

        // PD pulses of any length and phase
        section("random PD");
        for (int k = 0; k < 150; k++) begin
            realtime length;
            case (random_below(4))
                0:       length = 0.1 + random_below(PERIOD * 10) / 10.0;
                1:       length = PERIOD + random_below(3 * PERIOD);
                2:       length = 10 * PERIOD + random_below(300 * PERIOD);
                default: length = 0.1 + random_below(100) / 10.0;
            endcase
            set_pd(1);
            if (random_below(3) == 0) begin
                int code, top;
                code = random_below(8);
                top  = (m_of(code) * 350 < 10000) ? m_of(code) * 350 : 10000;
                set_m(code);
                iin = na(100 + random_below(top - 99));
            end
            #((length < SHORTEST) ? SHORTEST : length);
            set_pd(0);
            #(0.5 + random_below(600 * PERIOD));
        end
        wait_result();

        // M changing around its latch edge, whole words and then skewed bits
        section("M at the latch");
        wait_close();
        iin = na(300);
        foreach (from_code[k]) begin
            set_m(from_code[k]);
            wait_result();
            wait_result();
            change_m_near_latch(to_code[k], 2, (k % 2) ? 0.2 : -0.2, 0, 0);
            change_m_near_latch(from_code[k], 0, 500.0, 0, 0);
            change_m_near_latch(to_code[k], 1, -1.0, 0, 0);
            change_m_near_latch(from_code[k], 3, 1.0, 0, 0);
        end
        foreach (from_code[k]) begin
            set_m(from_code[k]);
            wait_result();
            wait_result();
            change_m_near_latch(to_code[k], 2, -0.3, 1, k % 2);
        end

        // M changing around the first latch of a wake
        section("M at the wake's latch");
        for (int k = 0; k < 8; k++) begin
            set_pd(1);
            set_m(k % 2 ? 3 : 4);
            #(4 * PERIOD + 300);
            set_pd(0);
            wait_edges(4 + k % 4);
            #(PERIOD - 0.4);
            if (k < 4) set_m(k % 2 ? 4 : 3);
            else       set_m_skewed(k % 2 ? 4 : 3, k % 2, 0.6);
            wait_result();
            wait_result();
        end

        #(PERIOD / 3);
        section_start.push_back(failures);
        foreach (section_names[k])
            $display("section %s: %0d failures", section_names[k],
                     section_start[k + 1] - section_start[k]);
        $display("frames checked = %0d, frames aborted = %0d, clocks = %0d",
                 frames_checked, frames_aborted, clocks);
        $display("frames with PD or RESET_N at the decision = %0d, of them published = %0d",
                 frames_undecided, frames_undecided_published);
        if (frames_checked < 100) fail("too few frames checked");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
