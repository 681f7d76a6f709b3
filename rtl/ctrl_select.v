//------------------------------------------------------------------------------
// ctrl_select.v  d_cosim wrapper, switch selects
//------------------------------------------------------------------------------

// ngspice maps the first node of a d_cosim port list to the top bit of
// the vector, and its Verilator shim tests output bits with a 32-bit mask.
// The logic therefore runs in two wrappers of at most 32 output bits, this
// one for the switch selects and ctrl_trim.v for the trims, each holding
// the same state machine fed by the same inputs.
//   din  [12] cmp  [11:2] data  [1] rst_n  [0] clk
//   dout [25:13] sel_n  [12:0] sel_p

module ctrl_select (
    input  wire [12:0] din,
    output wire [25:0] dout
);

    thadrz_ctrl ctrl (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .data     (din[11:2]),
        .cmp      (din[12]),
        .sel_p    (dout[12:0]),
        .sel_n    (dout[25:13]),
        .trim_p   (),
        .trim_n   (),
        .cmp_en   (),
        .cal_done ()
    );

endmodule
