// Conversion controller of lagless-amp-adc.
// Power-down doubles as OTA2's auto-zero, and the wake runs on rising CLK edges counted from its
// release: ZERO_N lets OTA2's storage off its reset at once, AZ_N rises half a clock before the
// hand-over edge, the strong tie opens and the weak
// tie closes on that edge, and the weak tie opens again at edge 8 for the reset clock, so the
// first integration clock is edge 9 whatever the hand-over edge.
// Frames of one reset clock and 256 integration clocks then run back to back, each with a window
// on the first clock of every group of M, one mirror swap per window (one per frame at M = 1,
// where the window is the whole frame) and the decisions counted
// on the falling edge, and each ends by publishing N with its range and a one-clock READY.

`timescale 1ns/1ps

module controller #(
    parameter int HANDOVER_EDGE = 6
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       pd,
    input  logic [2:0] m_sel,
    input  logic       d,
    output logic       zero_n,
    output logic [2:0] park,
    output logic       bias_hold,
    output logic       az_n,
    output logic       tie_n,
    output logic       weak_tie,
    output logic       run,
    output logic       int_reset_n,
    output logic       mod,
    output logic       dem,
    output logic       cmp_en,
    output logic [8:0] n,
    output logic [2:0] range_code,
    output logic       ready
);

    if (HANDOVER_EDGE < 3 || HANDOVER_EDGE > 6) begin : handover_range
        $error("HANDOVER_EDGE must lie between 3 and 6");
    end

    localparam logic [3:0] EDGE_BEFORE_HANDOVER = 4'(HANDOVER_EDGE - 1);
    localparam logic [3:0] LAST_BLANK_EDGE      = 4'd7;

    typedef enum logic [1:0] {
        OFF       = 2'd0,
        BLANK     = 2'd1,
        RESET     = 2'd2,
        INTEGRATE = 2'd3
    } state_t;

    // Power-down is entered at once and left through two flops, so a short PD pulse
    // between edges still aborts the frame.
    logic sleep;
    assign sleep = pd | ~reset_n;

    logic [1:0] wake_sync;
    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) wake_sync <= 2'b00;
        else       wake_sync <= {wake_sync[0], 1'b1};
    end

    // Number of the last edge since the release, counted behind the synchroniser. It reads 2
    // from the release to edge 3 and stops at 8, the last edge of the wake.
    logic [3:0] wake_edge;
    always_ff @(posedge clk or posedge sleep) begin
        if (sleep)                                  wake_edge <= 4'd2;
        else if (wake_sync[1] && wake_edge != 4'd8) wake_edge <= wake_edge + 4'd1;
    end

    // OTA2's storage leaves its reset with the power-down state
    assign zero_n = !sleep;

    logic handover_next;
    assign handover_next = wake_sync[1] && (wake_edge == EDGE_BEFORE_HANDOVER);

    // auto-zero hold, half a clock ahead of the hand-over
    always_ff @(negedge clk or posedge sleep) begin
        if (sleep)              az_n <= 1'b0;
        else if (handover_next) az_n <= 1'b1;
    end

    // Range pins. Each synchroniser bit settles on its own, so a change caught at an edge can
    // give a word that is neither the old M nor the new one for one clock; M is taken only
    // once two samples agree.
    logic [2:0] m_meta, m_sync, m_stable;
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            m_meta   <= 3'd0;
            m_sync   <= 3'd0;
            m_stable <= 3'd0;
        end else begin
            m_meta <= m_sel;
            m_sync <= m_meta;
            if (m_meta == m_sync) m_stable <= m_sync;
        end
    end

    // Mf's park level for the range on the pins, one bit for M = 2 and 4, 8 and 16, and 32.
    // It follows the synchroniser without the agreement, because OTA2's zero after RESET_N
    // needs that clock, and a mixed word while M changes only moves the park for one clock.
    always_comb begin
        if (sleep)
            park = 3'b000;
        else
            case (m_sync)
                3'd0:          park = 3'b000;
                3'd1, 3'd2:    park = 3'b001;
                3'd3, 3'd4:    park = 3'b010;
                default:       park = 3'b100;
            endcase
    end

    // D moves just after the rising edge, so it is taken in mid-period
    logic d_fall;
    always_ff @(negedge clk or posedge sleep) begin
        if (sleep) d_fall <= 1'b0;
        else       d_fall <= d;
    end

    // sequence
    state_t     state;
    logic [7:0] clock_index;
    logic [2:0] m_frame;
    logic [8:0] count;
    logic       last_clock;
    logic [4:0] group_mask;
    logic [7:0] next_index;
    logic       next_window;
    logic       swap_due;

    // The bias block's filter holds from the release of power-down until the first reset
    // clock, while the reference copy forms again and kicks its input.
    assign bias_hold = !sleep && (state == OFF || state == BLANK);

    assign last_clock  = (clock_index == 8'd255);
    assign next_index  = clock_index + 8'd1;

    always_comb begin
        case (m_frame)
            3'd0:    group_mask = 5'd0;
            3'd1:    group_mask = 5'd1;
            3'd2:    group_mask = 5'd3;
            3'd3:    group_mask = 5'd7;
            3'd4:    group_mask = 5'd15;
            default: group_mask = 5'd31;
        endcase
    end

    assign next_window = ((next_index[4:0] & group_mask) == 5'd0);

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) begin
            state       <= OFF;
            clock_index <= 8'd0;
            m_frame     <= 3'd0;
            count       <= 9'd0;
            tie_n       <= 1'b0;
            weak_tie    <= 1'b0;
            run         <= 1'b0;
            int_reset_n <= 1'b0;
            mod         <= 1'b0;
            swap_due    <= 1'b0;
            ready       <= 1'b0;
        end else begin
            ready    <= 1'b0;
            swap_due <= 1'b0;
            case (state)
                OFF: begin
                    if (handover_next) begin
                        state    <= BLANK;
                        tie_n    <= 1'b1;
                        weak_tie <= 1'b1;
                        run      <= 1'b1;
                    end
                end

                BLANK: begin
                    if (wake_edge == LAST_BLANK_EDGE) begin
                        state    <= RESET;
                        weak_tie <= 1'b0;
                        m_frame  <= (m_stable > 3'd5) ? 3'd5 : m_stable;
                    end
                end

                RESET: begin
                    state       <= INTEGRATE;
                    int_reset_n <= 1'b1;
                    clock_index <= 8'd0;
                    count       <= 9'd0;
                    mod         <= 1'b1;
                end

                INTEGRATE: begin
                    // d_fall holds the decision of the clock that ends here
                    count <= count + {8'd0, d_fall};
                    if (last_clock) begin
                        state       <= RESET;
                        int_reset_n <= 1'b0;
                        mod         <= 1'b0;
                        ready       <= 1'b1;
                        m_frame     <= (m_stable > 3'd5) ? 3'd5 : m_stable;
                    end else begin
                        clock_index <= next_index;
                        mod         <= next_window;
                        // swap in the first clock after each window; at M = 1, where the window
                        // is the whole frame, once, in clock 128, so that the halves share the
                        // frame and the swap's charge lands once and not in every clock
                        swap_due    <= (m_frame == 3'd0) ? (next_index == 8'd128)
                                                         : (mod && !next_window);
                    end
                end
            endcase
        end
    end

    // The mirror halves swap mid-period, away from both MOD edges, so that the swap's
    // switch charge goes to DUMP and not into SUM.
    always_ff @(negedge clk or posedge sleep) begin
        if (sleep)                dem <= 1'b0;
        else if (state == RESET)  dem <= 1'b0;
        else if (swap_due)        dem <= ~dem;
    end

    // The comparator's clock gate is opened and closed only while CLK is low, so it never
    // passes a shortened pulse.
    always_ff @(negedge clk or posedge sleep) begin
        if (sleep) cmp_en <= 1'b0;
        else       cmp_en <= (state == RESET) || (state == INTEGRATE);
    end

    // result, kept through power-down
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            n          <= 9'd0;
            range_code <= 3'd0;
        end else if (state == INTEGRATE && last_clock) begin
            n          <= count + {8'd0, d_fall};
            range_code <= m_frame;
        end
    end

    // Every register starts in power-down for simulation. d_cosim solves the analog operating
    // point with the outputs as they stand before the first event, so they must match it.
    // Synthesis and the reset test leave the preset out (NO_POWER_UP_PRESET), so that only
    // the resets set the state.
`ifndef NO_POWER_UP_PRESET
    initial begin
        wake_sync   = 2'b00;
        wake_edge   = 4'd2;
        az_n        = 1'b0;
        m_meta      = 3'd0;
        m_sync      = 3'd0;
        m_stable    = 3'd0;
        d_fall      = 1'b0;
        state       = OFF;
        clock_index = 8'd0;
        m_frame     = 3'd0;
        count       = 9'd0;
        tie_n       = 1'b0;
        weak_tie    = 1'b0;
        run         = 1'b0;
        int_reset_n = 1'b0;
        mod         = 1'b0;
        swap_due    = 1'b0;
        ready       = 1'b0;
        dem         = 1'b0;
        cmp_en      = 1'b0;
        n           = 9'd0;
        range_code  = 3'd0;
    end
`endif

endmodule
