//------------------------------------------------------------------------------
// reset_test.sv  Unknown outputs of the logic after reset
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD       = 100.0;
    localparam int  RESET_CYCLES = 4;
    localparam int  RUN_CYCLES   = 120;
    localparam int  SEED         = 7;

    logic        clk   = 1'b1;
    logic        rst_n = 1'b1;
    logic [9:0]  data  = 10'h2a5;
    logic        cmp   = 1'b0;
    logic [12:0] sel_p, sel_n;
    logic [11:0] trim_p, trim_n;
    logic        cmp_en, cal_done;

    thadrz_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .data     (data),
        .cmp      (cmp),
        .sel_p    (sel_p),
        .sel_n    (sel_n),
        .trim_p   (trim_p),
        .trim_n   (trim_n),
        .cmp_en   (cmp_en),
        .cal_done (cal_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Unknown output bits
    //--------------------------------------------------------------------------
    int unknowns = 0;

    function automatic int unknown_bits();
        logic [51:0] outputs;
        int          found;
        outputs = {sel_p, sel_n, trim_p, trim_n, cmp_en, cal_done};
        found   = 0;
        for (int index = 0; index < 52; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
        return found;
    endfunction

    task automatic count(input string where);
        int found;
        found = unknown_bits();
        if (found != 0)
            $display("%0d unknown output bits %s at %.0f ns: sel %b %b trim %b %b cmp_en %b cal_done %b",
                     found, where, $realtime, sel_p, sel_n, trim_p, trim_n, cmp_en, cal_done);
        unknowns += found;
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    initial begin
        int seed, initial_unknowns;

        // Two cycles with the registers unknown
        repeat (2) @(posedge clk);
        initial_unknowns = unknown_bits();
        $display("%0d unknown output bits before reset", initial_unknowns);
        if (initial_unknowns == 0)
            $fatal(1, "reset_test: no output is unknown before reset, so the test shows nothing");

        // Reset between the edges
        #(PERIOD / 4) rst_n = 1'b0;
        @(negedge clk);
        #1 count("after the first falling edge in reset");
        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #1 count("in reset after rising CLK");
            @(negedge clk);
            #1 count("in reset after falling CLK");
        end

        // Release, with the comparator and the code moving
        @(posedge clk);
        rst_n = 1'b1;
        seed  = SEED;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge clk);
            cmp  = cycle % 2;
            data = 10'($dist_uniform(seed, 0, 1023));
            #1 count("after release, rising CLK");
            @(negedge clk);
            #1 count("after release, falling CLK");
        end
        $display("CAL_DONE %b after %0d cycles", cal_done, RUN_CYCLES);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
