// Reset test: no controller output may be unknown once RESET_N has been asserted
`timescale 1ns/1ps

module reset_tb;

    localparam int PERIOD       = 2000;
    localparam int CHECK_CLOCKS = 600;

    logic       clk = 1'b0;
    logic       reset_n;
    logic       pd;
    logic [2:0] m_sel;
    logic       d;

`include "controller_dut.svh"

    always #(PERIOD / 2) clk = ~clk;

    int clocks = 0;
    always @(posedge clk) begin
        clocks++;
        if (clocks > 10 * CHECK_CLOCKS) $fatal(1, "no end after %0d clocks", clocks);
    end

    wire [25:0] outputs = {zero_n, park, bias_hold, az_n, tie_n, weak_tie, run, int_reset_n,
                           mod, dem, cmp_en, n, range_code, ready};

    int unknowns = 0;
    int checks = 0;
    bit checking = 0;
    int seed = 5;

    // every output bit, in the middle of each half period
    task automatic check_outputs();
        checks++;
        for (int bit_index = 0; bit_index < 26; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN at %0.3f us: output bit %0d of {ZERO_N, PARK, BIAS_HOLD, AZ_N, TIE_N, WEAK_TIE, RUN, RST_N, MOD, DEM, CMP_EN, N, RANGE, READY} is %b",
                             $realtime / 1000.0, 25 - bit_index, outputs[bit_index]);
            end
    endtask

    always @(posedge clk) #(PERIOD / 4) if (checking) check_outputs();
    always @(negedge clk) #(PERIOD / 4) if (checking) check_outputs();

    // a comparator stand-in that moves D after every rising edge
    always @(posedge clk) d <= #7 $random(seed);

    // Power-up with every input and register unknown, then RESET_N with PD at the given levels
    // while asserted and after the release
    task automatic run_case(input int code, input logic pd_in_reset, input logic pd_after,
                            input int pd_release_clock);
        checking = 0;
        reset_n  = 1'bx;
        pd       = 1'bx;
        m_sel    = 3'bxxx;
        #(3 * PERIOD + 250);
        reset_n = 0;
        pd      = pd_in_reset;
        m_sel   = code[2:0];
        #1;
        checking = 1;
        #(4 * PERIOD);
        reset_n = 1;
        pd      = pd_after;
        repeat (pd_release_clock) @(posedge clk);
        #333 pd = 0;
        repeat (CHECK_CLOCKS) @(posedge clk);
    endtask

    initial begin
        d = 1'bx;
        run_case(1, 1'b0, 1'b0, 0);
        run_case(5, 1'b1, 1'b1, 20);
        run_case(3, 1'b1, 1'b0, 0);
        run_case(0, 1'b0, 1'b1, 300);
        run_case(7, 1'b0, 1'b1, 2);
        $display("checks = %0d", checks);
        if (checks < 5 * 2 * CHECK_CLOCKS) $fatal(1, "only %0d checks ran", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
