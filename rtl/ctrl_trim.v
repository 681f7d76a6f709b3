//------------------------------------------------------------------------------
// ctrl_trim.v  d_cosim wrapper, trims and status
//------------------------------------------------------------------------------

// Second half of the logic's outputs (see ctrl_select.v).
//   din  [12] cmp  [11:2] data  [1] rst_n  [0] clk
//   dout [25] cal_done  [24] cmp_en  [23:12] trim_n  [11:0] trim_p

module ctrl_trim (
    input  wire [12:0] din,
    output wire [25:0] dout
);

    thadrz_ctrl ctrl (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .data     (din[11:2]),
        .cmp      (din[12]),
        .sel_p    (),
        .sel_n    (),
        .trim_p   (dout[11:0]),
        .trim_n   (dout[23:12]),
        .cmp_en   (dout[24]),
        .cal_done (dout[25])
    );

endmodule
