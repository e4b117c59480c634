// The controller under test, with a net for each output; the bench declares the inputs.

    logic       zero_n, bias_hold, az_n, tie_n, weak_tie, run, int_reset_n;
    logic       mod, dem, cmp_en, ready;
    logic [2:0] park, range_code;
    logic [8:0] n;

    controller dut (
        .clk, .reset_n, .pd, .m_sel, .d,
        .zero_n, .park, .bias_hold, .az_n, .tie_n, .weak_tie, .run, .int_reset_n,
        .mod, .dem, .cmp_en, .n, .range_code, .ready
    );
