// Self-checking bench of the conversion controller around a charge-balance model of the channel
`timescale 1ns/1ps

module controller_tb;

    localparam int    IREF         = 350;      // nA, so charge is counted in nA*Ts
    localparam int    HALF_LSB     = IREF / 2;
    localparam int    PERIOD       = 2000;     // ns, 500 kHz
    localparam int    HANDOVER     = 6;
    localparam int    CLOCK_LIMIT  = 200000;
    localparam int    PRINT_LIMIT  = 40;

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       pd = 1'b0;
    logic [2:0] m_sel = 3'd0;
    logic       d = 1'b0;

`include "controller_dut.svh"

    int failures = 0;
    int frames_checked = 0;
    int frames_aborted = 0;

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

    // Ideal incremental loop: the reset leaves half an LSB, so clock 1 always removes Iref
    function automatic int ideal_count(input int current, input int code);
        int m = m_of(code);
        int charge = HALF_LSB;
        int count = 0;
        for (int j = 1; j <= 256; j++) begin
            bit decision = charge > 0;
            count += decision;
            charge += (((j - 1) % m == 0) ? current : 0) - (decision ? IREF : 0);
        end
        return count;
    endfunction

    function automatic int ideal_residue(input int current, input int code);
        return HALF_LSB + (256 / m_of(code)) * current - ideal_count(current, code) * IREF;
    endfunction

    // channel model
    int  iin = 100;
    int  charge = HALF_LSB;
    int  model_charge_in = 0;
    int  model_decisions = 0;
    bit  mod_mid = 0, d_mid = 0;
    bit  period_clean = 0;
    int  d_seed = 11;
    int  d_delay_ps;

    always @(negedge clk) begin
        mod_mid = mod;
        d_mid   = d;
    end

    // Cf is shorted while RST is low, which PD forces at once
    always @(negedge int_reset_n) period_clean = 0;

    always @(posedge clk) begin
        if (period_clean) begin
            charge          += (mod_mid ? iin : 0) - (d_mid ? IREF : 0);
            model_charge_in += mod_mid ? iin : 0;
            model_decisions += d_mid;
        end else begin
            charge          = HALF_LSB;
            model_charge_in = 0;
            model_decisions = 0;
        end

        // comparator: D follows a few ns after the edge
        if (cmp_en === 1'b1) begin
            d_delay_ps = 1000 + $unsigned($random(d_seed)) % 24000;
            d <= #(d_delay_ps / 1000.0) (charge > 0);
        end

        #1 period_clean = (int_reset_n === 1'b1);
    end

    // reference sequence
    // e counts rising edges since the release of power-down. Integration clock j of a frame
    // follows edge e with p = (e - 9) % 257 = j - 1, and p = 256 is the next reset clock.
    bit   awake = 0;
    int   e = 0;
    int   p = -1;
    event ref_edge;
    event frame_done;

    int   m_before = 0;
    int   m_change_clock = -100;
    bit [5:0] frame_mask = 0;
    bit [5:0] next_mask  = 0;
    bit   frame_failed = 0;
    int   frame_iin = 0;
    bit   frame_iin_changed = 0;
    bit   result_due = 0;
    int   n_expected = 0;
    int   range_expected = 0;
    logic last_dem = 0;
    int   halves_phase0 = 0;
    int   halves_phase1 = 0;

    function automatic bit [5:0] latch_candidates();
        bit [5:0] mask = 6'd0;
        mask[clamp_code(m_sel)] = 1'b1;
        if (clocks - m_change_clock <= 4)
            mask[clamp_code(m_before)] = 1'b1;
        return mask;
    endfunction

    always @(posedge pd or negedge reset_n) begin
        if (pd || !reset_n) begin
            if (awake && e >= 9 && p != 256) frames_aborted++;
            awake = 0;
        end
        if (!reset_n) begin
            n_expected     = 0;
            range_expected = 0;
        end
    end

    // RESET_N clears the M synchroniser, so PARK follows the pins two edges late
    int sync_clear_clock = -100;
    always @(posedge reset_n) sync_clear_clock = clocks;

    always @(negedge pd or posedge reset_n) begin
        if (!pd && reset_n) begin
            awake = 1;
            e     = 0;
            p     = -1;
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
            if (e >= 265 && p == 256) result_due = 1;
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
        int j = p + 1;

        expect_bit("ZERO_N",    zero_n,    awake);
        expect_bit("BIAS_HOLD", bias_hold, awake && e < 8);
        expect_bit("AZ_N",      az_n,      awake && (e >= HANDOVER || (e == HANDOVER - 1 && half)));
        expect_bit("TIE_N",     tie_n,     awake && e >= HANDOVER);
        expect_bit("RUN",       run,       awake && e >= HANDOVER);
        expect_bit("WEAK_TIE",  weak_tie,  awake && e >= HANDOVER && e < 8);
        expect_bit("CMP_EN",    cmp_en,    awake && (e >= 9 || (e == 8 && half)));
        expect_bit("RST_N",     int_reset_n, integrating);
        expect_bit("READY",     ready,     awake && e >= 9 && p == 256);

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
            if (e <= 8 || half) expect_bit("DEM", dem, 0);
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

        // result, at the first half of the clock after the frame
        if (result_due && !half) begin
            result_due = 0;
            check_result();
        end else if (n !== 9'(n_expected) || range_code !== 3'(range_expected)) begin
            fail($sformatf("N, RANGE = %0d, %0d moved from %0d, %0d", n, range_code,
                           n_expected, range_expected));
            n_expected     = n;
            range_expected = range_code;
        end
    endtask

    task automatic check_result();
        int code = range_code;
        int ideal;
        frames_checked++;
        if (^{n, range_code} === 1'bx) begin
            fail("N or RANGE unknown after a frame");
            return;
        end
        n_expected     = n;
        range_expected = range_code;
        -> frame_done;

        if (frame_failed) return;
        if (code > 5 || !frame_mask[code]) begin
            fail($sformatf("RANGE %0d does not tell the frame's M (candidates %b)", code, frame_mask));
            return;
        end
        if (frame_iin_changed) begin
            fail("stimulus changed the current inside a frame");
            return;
        end

        // the model's own charge sum closes on N
        if (n != model_decisions || n * IREF != HALF_LSB + model_charge_in - charge)
            fail($sformatf("N = %0d against %0d decisions and a charge sum of %0d, residue %0d",
                           n, model_decisions, model_charge_in, charge));

        ideal = ideal_count(frame_iin, code);
        if (n != ideal)
            fail($sformatf("N = %0d at %0d nA, M = %0d, expected %0d", n, frame_iin, m_of(code), ideal));

        // in range the residue lies within one LSB either side of zero
        if (frame_iin <= m_of(code) * IREF) begin
            int residue = ideal_residue(frame_iin, code);
            if (residue <= -IREF || residue >= IREF)
                fail($sformatf("residue %0d at %0d nA, M = %0d", residue, frame_iin, m_of(code)));
        end

        // equal window time in each DEM phase; at M = 1 the swap splits clock 128 into halves
        if (m_of(code) == 1 ? (halves_phase0 != 257 || halves_phase1 != 255)
                            : (halves_phase0 != halves_phase1))
            fail($sformatf("window halves in DEM phases %0d and %0d at M = %0d",
                           halves_phase0, halves_phase1, m_of(code)));
    endtask

    always @(posedge clk) #(PERIOD / 4) check_half(0);
    always @(negedge clk) #(PERIOD / 4) check_half(1);

    // outputs change only on a clock edge or on PD and RESET_N
    realtime last_event = 0;
    always @(clk or pd or reset_n) last_event = $realtime;
    always @(zero_n or park or bias_hold or az_n or tie_n or weak_tie or run or int_reset_n
             or mod or dem or cmp_en or n or range_code or ready)
        if ($realtime != last_event) fail("an output moved between events");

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

    task automatic sleep_for(input realtime length);
        pd = 1;
        #(length);
        pd = 0;
    endtask

    // Keeps PD and RESET_N moves half a ns clear of rising edges, where the order of events
    // in the simulator would decide the case.
    task automatic clear_of_edges();
        realtime since = $realtime - PERIOD / 2;
        realtime phase = since - $floor(since / PERIOD) * PERIOD;
        if (phase < 0.5)               #(0.5 - phase);
        else if (phase > PERIOD - 0.5) #(PERIOD - phase + 0.5);
    endtask

    task automatic set_pd(input bit level);
        clear_of_edges();
        pd = level;
    endtask

    int currents [$];

    task automatic section(input string name);
        $display("section %s at %0.3f us, %0d failures so far", name, $realtime / 1000.0, failures);
    endtask

    task automatic sweep_range(input int code);
        int full_scale = m_of(code) * IREF;
        int top = (full_scale < 10000) ? full_scale : 10000;
        currents.delete();
        currents.push_back(100);
        for (int step = 1; step <= 6; step++)
            currents.push_back(100 + (top - 100) * step * step / 36);
        currents.push_back(100 + random_below(top - 99));
        currents.push_back(100 + random_below(top - 99));
        if (top < 10000) currents.push_back(10000);

        #(3 * PERIOD + random_below(PERIOD - 2) + 1);
        set_pd(1);
        #(3 * PERIOD);
        set_m(code);
        iin = currents[0];
        #(3 * PERIOD + random_below(PERIOD - 2) + 1);
        set_pd(0);
        for (int k = 0; k < currents.size(); k++) begin
            wait_result();
            if (k + 1 < currents.size()) iin = currents[k + 1];
        end
        // a repeated code still brings READY
        wait_result();
    endtask

    // PD pulse that starts `lead` ns ahead of the edge that ends a frame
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

    int  from_code [11] = '{3, 4, 0, 5, 1, 2, 7, 6, 0, 3, 5};
    int  to_code   [11] = '{4, 3, 5, 0, 2, 1, 6, 0, 7, 4, 2};
    real lead_time [8]  = '{0.5, 1.0, 5.0, 999.0, 1001.0, 1999.0, 2001.0, 3999.0};

    initial begin

        // reset, then the controller's own wake at M = 1
        #(2 * PERIOD + 137);
        reset_n = 1;
        wait_result();
        wait_result();

        // conversions over the range at every M, frames back to back
        section("sweep");
        for (int code = 0; code < 8; code++) sweep_range(code);

        // RESET_N mid-frame clears the result and wakes again
        section("reset mid-frame");
        wait_frame_clock(100, 321);
        reset_n = 0;
        #(3 * PERIOD + 0.7);
        reset_n = 1;
        wait_result();

        // PD just before the edge that would end a frame
        section("PD before the last edge");
        set_m(2);
        iin = 1000;
        wait_result();
        foreach (lead_time[k]) begin
            pulse_before_last_edge(lead_time[k], 0.3);
            wait_result();
            pulse_before_last_edge(lead_time[k], lead_time[k] + 40.0);
            wait_result();
            pulse_before_last_edge(lead_time[k], 1500.0);
            wait_result();
        end

        // PD right after the last edge keeps the frame but cuts READY short
        section("PD after the last edge");
        for (int k = 0; k < 3; k++) begin
            wait_frame_clock(256, 0.5 + 400 * k);
            sleep_for(100.0);
            wait_result();
        end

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
                top  = (m_of(code) * IREF < 10000) ? m_of(code) * IREF : 10000;
                set_m(code);
                iin = 100 + random_below(top - 99);
            end
            #(length);
            set_pd(0);
            #(0.5 + random_below(600 * PERIOD));
        end
        wait_result();

        // M changing around its latch edge, whole words and then skewed bits
        section("M at the latch");
        foreach (from_code[k]) begin
            set_m(from_code[k]);
            iin = 300;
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
        $display("frames checked = %0d, frames aborted = %0d, clocks = %0d",
                 frames_checked, frames_aborted, clocks);
        if (frames_checked < 100) fail("too few frames checked");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
