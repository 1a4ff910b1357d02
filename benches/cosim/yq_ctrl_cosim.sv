`timescale 1ns/1ps

// d_cosim takes the leftmost node of each bracketed list as the top bit of the vector.
// HOLD leaves inverted because d_cosim drives every output low in the operating point,
// which must be the held state.
module yq_ctrl_cosim (
    input  logic [5:0] din,   // {clk, rst_n, en, agc_en, range1, range0}
    output logic [5:0] dout   // {rsel3, rsel2, rsel1, rsel0, hold_n, agc_on}
);

    logic hold;

    yq_ctrl controller (
        .clk       (din[5]),
        .rst_n     (din[4]),
        .en        (din[3]),
        .agc_en    (din[2]),
        .range_sel (din[1:0]),
        .rsel      (dout[5:2]),
        .hold      (hold),
        .agc_on    (dout[0])
    );

    assign dout[1] = ~hold;

endmodule
