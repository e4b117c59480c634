// One input and one output vector around the controller, since vlnggen reorders ports.
`timescale 1ns/1ps

module controller_cosim (
    input  logic [6:0]  pins_in,
    output logic [25:0] pins_out
);

    controller core (
        .clk         (pins_in[0]),
        .reset_n     (pins_in[1]),
        .pd          (pins_in[2]),
        .m_sel       (pins_in[5:3]),
        .d           (pins_in[6]),
        .tie_n       (pins_out[0]),
        .weak_tie    (pins_out[1]),
        .run         (pins_out[2]),
        .int_reset_n (pins_out[3]),
        .mod         (pins_out[4]),
        .dem         (pins_out[5]),
        .cmp_en      (pins_out[6]),
        .az_n        (pins_out[7]),
        .zero_n      (pins_out[8]),
        .park        (pins_out[11:9]),
        .bias_hold   (pins_out[12]),
        .n           (pins_out[21:13]),
        .range_code  (pins_out[24:22]),
        .ready       (pins_out[25])
    );

endmodule
