// Conversion controller of lagless-amp-adc.
// PD or RESET_N puts the sequence in its power-down state at once, and it leaves that state two
// rising edges after both are released. The wake then runs on rising edges counted from the
// release (OTA2's auto-zero, the hand-over between edges 3 and 6, blanking to edge 8), and frames
// of one reset clock and 256 integration clocks follow back to back. N counts the comparator's
// decisions at the ends of the 256 integration clocks and is published at the end of the next
// reset clock, with its range, ahead of a one-clock READY.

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

    // START is the reset clock after a wake, FINISH the one that closes a frame
    typedef enum logic [2:0] {
        OFF       = 3'd0,
        BLANK     = 3'd1,
        START     = 3'd2,
        INTEGRATE = 3'd3,
        FINISH    = 3'd4
    } state_t;

    // power-down
    logic sleep;
    assign sleep  = pd | ~reset_n;
    assign zero_n = ~sleep;

    // Release of the sequence's power-down state. Every register of the sequence is reset by
    // `awake`, which falls at once with PD or RESET_N and rises only just after a rising edge.
    logic [1:0] release_sync;
    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) release_sync <= 2'b00;
        else       release_sync <= {release_sync[0], 1'b1};
    end

    logic awake;
    assign awake = release_sync[1];

    // Number of the last edge since the release. It reads 2 from the release to edge 3 and
    // stops at 8, the last edge of the wake.
    logic [3:0] wake_edge;
    always_ff @(posedge clk or negedge awake) begin
        if (!awake)                  wake_edge <= 4'd2;
        else if (wake_edge != 4'd8)  wake_edge <= wake_edge + 4'd1;
    end

    // M synchroniser
    // Each synchroniser bit settles on its own, so a change caught at an edge can give a word
    // that is neither the old M nor the new one for one clock; M is taken only once two samples
    // agree.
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

    // Mf's park level, one bit for M = 2 and 4, 8 and 16, and 32. It is decoded from the first
    // synchroniser stage, so that the register is the second stage: OTA2's zero after RESET_N
    // needs the park level by edge 2. A mixed word while M changes moves the park for one clock.
    logic [2:0] park_level;
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            park_level <= 3'b000;
        else
            case (m_meta)
                3'd0:       park_level <= 3'b000;
                3'd1, 3'd2: park_level <= 3'b001;
                3'd3, 3'd4: park_level <= 3'b010;
                default:    park_level <= 3'b100;
            endcase
    end

    // The park level and the bias hold must be there the moment PD falls, before any edge, so
    // each register is gated by the pins' own power-down term like ZERO_N.
    logic hold;
    assign park      = park_level & {3{zero_n}};
    assign bias_hold = hold & zero_n;

    // D moves just after the rising edge, so it is taken in mid-period
    logic d_fall;
    always_ff @(negedge clk) d_fall <= d;

    // sequence
    state_t     state, state_next;
    logic [7:0] clock_index, index_next;
    logic [2:0] m_frame;
    logic [2:0] m_pins;
    logic [7:0] count;
    logic       last_clock;
    logic [4:0] group_mask;
    logic       window_next;
    logic       swap_next;
    logic       swap_due;
    logic       integrating, integrating_late;

    assign last_clock = (clock_index == 8'd255);
    assign m_pins     = (m_stable > 3'd5) ? 3'd5 : m_stable;

    always_comb begin
        state_next = state;
        index_next = 8'd0;
        case (state)
            OFF:       if (wake_edge == EDGE_BEFORE_HANDOVER) state_next = BLANK;
            BLANK:     if (wake_edge == LAST_BLANK_EDGE)      state_next = START;
            START,
            FINISH:    state_next = INTEGRATE;
            INTEGRATE: begin
                if (last_clock) state_next = FINISH;
                else            index_next = clock_index + 8'd1;
            end
            default:   state_next = OFF;
        endcase
    end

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

    assign window_next = ((index_next[4:0] & group_mask) == 5'd0);

    // Swap in the first clock after each window. At M = 1, where the window is the whole
    // frame, the swap comes once, in clock 128, so that the halves share the frame and the
    // swap's charge lands once and not in every clock.
    assign swap_next = (state_next == INTEGRATE) && (index_next != 8'd0)
                       && ((m_frame == 3'd0) ? (index_next == 8'd128) : (mod && !window_next));

    // rising-edge registers
    // Every control is worked out again from the next state at each edge.
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            state       <= OFF;
            clock_index <= 8'd0;
            m_frame     <= 3'd0;
            count       <= 8'd0;
            hold        <= 1'b1;
            tie_n       <= 1'b0;
            weak_tie    <= 1'b0;
            run         <= 1'b0;
            integrating <= 1'b0;
            mod         <= 1'b0;
            swap_due    <= 1'b0;
        end else begin
            state       <= state_next;
            clock_index <= index_next;
            if (state_next == START || state_next == FINISH) m_frame <= m_pins;

            // The decision held in clock 1 is the known one that the reset leaves, so the tally
            // starts with the decision taken at the end of clock 1.
            count       <= (state == INTEGRATE && clock_index != 8'd0) ? count + {7'd0, d_fall} : 8'd0;

            hold        <= (state_next == OFF) || (state_next == BLANK);
            tie_n       <= (state_next != OFF);
            run         <= (state_next != OFF);
            weak_tie    <= (state_next == BLANK);
            integrating <= (state_next == INTEGRATE);
            mod         <= (state_next == INTEGRATE) && window_next;
            swap_due    <= swap_next;
        end
    end

    // falling-edge registers
    always_ff @(negedge clk or negedge awake) begin
        if (!awake) begin
            az_n             <= 1'b0;
            cmp_en           <= 1'b0;
            integrating_late <= 1'b0;
            dem              <= 1'b0;
        end else begin
            // auto-zero hold, half a clock ahead of the hand-over
            az_n             <= (state != OFF) || (wake_edge == EDGE_BEFORE_HANDOVER);

            // The comparator's clock gate moves only while CLK is low, so it never passes a
            // shortened pulse.
            cmp_en           <= (state == START) || (state == INTEGRATE) || (state == FINISH);

            integrating_late <= (state == INTEGRATE);

            // The mirror halves swap mid-period, away from both MOD edges, so that the swap's
            // switch charge goes to DUMP and not into SUM.
            dem              <= (state == INTEGRATE) && (dem ^ swap_due);
        end
    end

    // Cf is released at the rising edge that starts clock 1 and shorted at the falling edge in
    // the middle of the reset clock, after the comparator has taken the last decision. The two
    // registers overlap from the falling edge of clock 1 to the rising edge that ends clock 256,
    // so their OR never glitches.
    assign int_reset_n = integrating | integrating_late;

    // result
    // The tally is captured at the edge that ends clock 256. A single flop decides at the falling
    // edge that follows, from the state, whether the frame ran whole; PD at any time before that
    // edge has cleared the state by then. N loads at the end of the reset clock with that flop as
    // its enable, so a PD edge near any of these edges leaves N either old or new and whole.
    // N, RANGE and the decision answer to RESET_N alone, so PD keeps N and RANGE. The tally and
    // d_fall have no reset at all: RESET_N reaches the state only through the release flops, a
    // little later than the decision flop, and a short pulse just ahead of the decision could
    // otherwise publish a cleared tally.
    logic [7:0] tally;
    logic [2:0] tally_range;
    logic       publish;

    always_ff @(posedge clk) begin
        if (state == INTEGRATE && last_clock) begin
            tally       <= count + {7'd0, d_fall};
            tally_range <= m_frame;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            publish <= 1'b0;
            ready   <= 1'b0;
        end else begin
            publish <= (state == FINISH);
            ready   <= publish;
        end
    end

    // d_fall still holds the decision taken at the end of clock 256
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            n          <= 9'd0;
            range_code <= 3'd0;
        end else if (publish) begin
            n          <= {1'b0, tally} + {8'd0, d_fall};
            range_code <= tally_range;
        end
    end

    // Every register starts in power-down for simulation. d_cosim solves the analog operating
    // point with the outputs as they stand before the first event, so they must match it.
    // Synthesis and the reset test leave the preset out (NO_POWER_UP_PRESET), so that only
    // the resets set the state.
`ifndef NO_POWER_UP_PRESET
    initial begin
        release_sync     = 2'b00;
        wake_edge        = 4'd2;
        m_meta           = 3'd0;
        m_sync           = 3'd0;
        m_stable         = 3'd0;
        park_level       = 3'b000;
        d_fall           = 1'b0;
        state            = OFF;
        clock_index      = 8'd0;
        m_frame          = 3'd0;
        count            = 8'd0;
        hold             = 1'b1;
        tie_n            = 1'b0;
        weak_tie         = 1'b0;
        run              = 1'b0;
        integrating      = 1'b0;
        mod              = 1'b0;
        swap_due         = 1'b0;
        az_n             = 1'b0;
        cmp_en           = 1'b0;
        integrating_late = 1'b0;
        dem              = 1'b0;
        tally            = 8'd0;
        tally_range      = 3'd0;
        publish          = 1'b0;
        ready            = 1'b0;
        n                = 9'd0;
        range_code       = 3'd0;
    end
`endif

endmodule
