//------------------------------------------------------------------------------
// logic_bench.sv  Self-checking bench of the logic on the model
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD        = 100.0;
    localparam int  PORTS         = 25;
    localparam int  GROUPS        = 13;
    localparam int  MID_CODE      = 8;
    localparam int  CAL_LIMIT     = 100;    // cycles from reset release
    localparam int  CAL_EARLIEST  = 60;
    localparam int  WAIT_LIMIT    = 300;
    localparam real ENABLE_DELAY  = 19.5;   // cycles from reset release to the first search edge
    localparam int  CODE_LIMIT    = 1;      // codes from the cancelling code
    localparam real PLANTED_LIMIT = 0.1;    // LSB from the planted error
    localparam real DNL_LIMIT     = 0.2;    // LSB after calibration
    localparam real NOISY_LIMIT   = 0.3;    // LSB after calibration, 90 uV rms comparator noise
    localparam real LEVEL_LIMIT   = 0.05;   // LSB from the line of the trimmed array
    localparam int  RANDOM_CODES  = 16;
    localparam int  RANDOM_SEED   = 20117;

    logic       clk   = 1'b1;
    logic       rst_n = 1'b0;
    logic [9:0] data  = '0;
    logic       cal_done;
    real        level;

    thadrz_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .data     (data),
        .cal_done (cal_done),
        .level    (level)
    );

    // 10 MHz, falling edge at the start of each period
    always #(PERIOD / 2) clk = ~clk;

    real release_time, done_time, enable_time;
    int  enable_rises;

    always @(posedge cal_done) done_time = $realtime;

    //--------------------------------------------------------------------------
    // Failures
    //--------------------------------------------------------------------------
    string case_name;
    int    failures = 0;

    task automatic fail(input string what, input string expected, input string got);
        $display("FAIL: %s, expected %s, got %s", what, expected, got);
        failures++;
    endtask

    //--------------------------------------------------------------------------
    // Comparator enable
    //--------------------------------------------------------------------------
    // The enable rises once a calibration, at the first search edge, and
    // falls with CAL_DONE or RST_N.
    always @(posedge dut.cmp_en) begin
        enable_time = $realtime;
        enable_rises++;
        if (!rst_n || cal_done)
            fail("comparator enable", "low under reset and after CAL_DONE",
                 $sformatf("rising at %.0f ns", $realtime));
    end

    task automatic check_enable();
        real cycles;
        cycles = (enable_time - release_time) / PERIOD;
        $display("comparator enabled %.1f cycles after reset release, %0d rise", cycles, enable_rises);
        if (enable_rises != 1 || cycles > ENABLE_DELAY + 0.1 || cycles < ENABLE_DELAY - 0.1)
            fail("comparator enable after reset release", $sformatf("one rise after %.1f cycles", ENABLE_DELAY),
                 $sformatf("%0d rises, the last after %.1f cycles", enable_rises, cycles));
        if (dut.cmp_en !== 1'b0)
            fail("comparator enable with CAL_DONE high", "0", $sformatf("%b", dut.cmp_en));
    endtask

    //--------------------------------------------------------------------------
    // Array as the bench knows it
    //--------------------------------------------------------------------------
    real planted [2*PORTS];     // extra units of each bottom plate, P half first

    function automatic real port_units(input int port);
        if (port == 0)      return 1.0;
        if (port < 8)       return real'(1 << (port - 1));
        if (port == 8)      return 126.0;
        if (port < 11)      return 127.0;
        if (port < GROUPS)  return 255.0;
        return 0.25 * (1 << ((port - GROUPS) % 4));
    endfunction

    function automatic int trim_group(input int trim_index);
        return trim_index < 4 ? 8 : trim_index < 8 ? 9 : 11;
    endfunction

    task automatic plant(input int half, input int port, input real units);
        planted[half*PORTS + port] += units;
        dut.add_capacitance(half, port, units * dut.unit_cap);
        $display("planted %+.2f units on port %0d of the %s half", units, port, half == 0 ? "P" : "N");
    endtask

    function automatic real planted_units(input int first, input int last);
        real sum;
        sum = 0.0;
        for (int half = 0; half < 2; half++)
            for (int port = first; port <= last; port++) sum += planted[half*PORTS + port];
        return sum;
    endfunction

    // MSB index 0, 1, 2 for bits 7, 8, 9
    function automatic int trim_code(input int half, input int msb);
        return half == 0 ? int'(dut.trim_p[4*msb +: 4]) : int'(dut.trim_n[4*msb +: 4]);
    endfunction

    function automatic real group_planted(input int msb);
        return msb == 0 ? planted_units(8, 8) : msb == 1 ? planted_units(9, 10) : planted_units(11, 12);
    endfunction

    // Units of both halves above nominal, trims included
    function automatic real group_excess(input int msb);
        return group_planted(msb) + (trim_code(0, msb) + trim_code(1, msb) - 2*MID_CODE) / 4.0;
    endfunction

    function automatic real lower_excess(input int msb);
        real sum;
        sum = planted_units(0, 7);
        for (int lower = 0; lower < msb; lower++) sum += group_excess(lower);
        return sum;
    endfunction

    // DNL of the MSB transition from the present trims
    function automatic real expected_dnl(input int msb);
        return (group_excess(msb) - lower_excess(msb)) / 2.0;
    endfunction

    // Code of one half that cancels the excess over the lower array as it is
    // trimmed, the P half taking the higher code on a half code. The lower
    // groups' trims are part of that array, so a rounding at bit 7 moves the
    // codes of bits 8 and 9.
    function automatic int cancelling_code(input int half, input int msb);
        int total, code;
        total = int'(2*MID_CODE - 4.0 * (group_planted(msb) - lower_excess(msb)));
        code  = half == 0 ? (total + 1) / 2 : total / 2;
        return code < 0 ? 0 : code > 15 ? 15 : code;
    endfunction

    function automatic logic [12:0] pattern_p(input logic [9:0] code);
        return {code[9], code[9], code[8], code[8], code[7:0], 1'b0};
    endfunction

    function automatic logic [12:0] pattern_n(input logic [9:0] code);
        return {~code[9], ~code[9], ~code[8], ~code[8], ~code[7:0], 1'b0};
    endfunction

    // Differential weight of a code with the present trims, each half
    // normalized by the capacitance that it flips onto its output
    function automatic real weight(input logic [9:0] code);
        real result;
        result = 0.0;
        for (int half = 0; half < 2; half++) begin
            logic [12:0] select;
            logic [11:0] trims;
            real         units, selected, flipped;
            bit          used, chosen;
            select   = half == 0 ? pattern_p(code) : pattern_n(code);
            trims    = half == 0 ? dut.trim_p : dut.trim_n;
            selected = 0.0;
            flipped  = 0.0;
            for (int port = 0; port < PORTS; port++) begin
                units = port_units(port) + planted[half*PORTS + port];
                if (port < GROUPS) begin
                    used   = 1'b1;
                    chosen = select[port];
                end else begin
                    used   = trims[port - GROUPS];
                    chosen = used && select[trim_group(port - GROUPS)];
                end
                if (used)   flipped  += units;
                if (chosen) selected += units;
            end
            result += (half == 0 ? selected : -selected) / flipped;
        end
        return result;
    endfunction

    //--------------------------------------------------------------------------
    // Conversions
    //--------------------------------------------------------------------------
    int  codes   [64];
    real results [64];
    int  count;
    real measured [1024];
    int  MSB_CODES [8] = '{0, 1023, 127, 128, 255, 256, 511, 512};

    task automatic check_pattern(input int code);
        logic [12:0] expected_p, expected_n;
        expected_p = pattern_p(10'(code));
        expected_n = pattern_n(10'(code));
        if (dut.sel_p !== expected_p || dut.sel_n !== expected_n)
            fail($sformatf("sel_p and sel_n of code %0d", code),
                 $sformatf("%013b %013b", expected_p, expected_n),
                 $sformatf("%013b %013b", dut.sel_p, dut.sel_n));
    endtask

    // D is set on rising CLK, its pattern is checked on the next rising edge
    // and its level on the one after.
    task automatic convert(input bit patterns);
        for (int index = 0; index < count + 2; index++) begin
            @(posedge clk);
            if (patterns && index >= 1 && index <= count) check_pattern(codes[index - 1]);
            if (index >= 2) begin
                results[index - 2]          = level;
                measured[codes[index - 2]] = level;
            end
            if (index < count) data = 10'(codes[index]);
        end
    endtask

    function automatic real lsb();
        return (measured[1023] - measured[0]) / 1023.0;
    endfunction

    function automatic real dnl(input int code);
        return (measured[code] - measured[code - 1]) / lsb() - 1.0;
    endfunction

    task automatic measure_msb();
        for (int index = 0; index < 8; index++) codes[index] = MSB_CODES[index];
        count = 8;
        convert(1'b0);
    endtask

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------
    task automatic check_before();
        real got, expected;
        measure_msb();
        if (dut.trim_p !== 12'h888 || dut.trim_n !== 12'h888 || cal_done !== 1'b0 || dut.cmp_en !== 1'b0)
            fail("trims, CAL_DONE and comparator enable under reset", "888 888 0 0",
                 $sformatf("%h %h %b %b", dut.trim_p, dut.trim_n, cal_done, dut.cmp_en));
        for (int msb = 0; msb < 3; msb++) begin
            got      = dnl(128 << msb);
            expected = expected_dnl(msb);
            $display("DNL before calibration at %0d: %+.4f LSB, planted %+.4f LSB", 128 << msb, got, expected);
            if (got - expected > PLANTED_LIMIT || expected - got > PLANTED_LIMIT)
                fail($sformatf("DNL before calibration at %0d", 128 << msb),
                     $sformatf("%+.3f +- %.2f LSB", expected, PLANTED_LIMIT), $sformatf("%+.3f LSB", got));
        end
    endtask

    task automatic release_reset();
        @(posedge clk);
        rst_n        = 1'b1;
        release_time = $realtime;
        done_time    = -1.0;
        enable_time  = -1.0;
        enable_rises = 0;
    endtask

    task automatic wait_done();
        real cycles;
        for (int cycle = 0; cycle < WAIT_LIMIT && !cal_done; cycle++) @(posedge clk);
        if (!cal_done) begin
            fail("CAL_DONE after reset release", $sformatf("high within %0d cycles", CAL_LIMIT),
                 $sformatf("low after %0d cycles", WAIT_LIMIT));
            return;
        end
        cycles = (done_time - release_time) / PERIOD;
        $display("CAL_DONE %.1f cycles after reset release", cycles);
        if (cycles > CAL_LIMIT || cycles < CAL_EARLIEST)
            fail("cycles from reset release to CAL_DONE", $sformatf("%0d to %0d", CAL_EARLIEST, CAL_LIMIT),
                 $sformatf("%.1f", cycles));
    endtask

    task automatic check_codes(input bit judged);
        int expected_p, expected_n, got_p, got_n;
        for (int msb = 0; msb < 3; msb++) begin
            expected_p = cancelling_code(0, msb);
            expected_n = cancelling_code(1, msb);
            got_p      = trim_code(0, msb);
            got_n      = trim_code(1, msb);
            $display("trim codes of bit %0d: P %0d N %0d, cancelling P %0d N %0d", msb + 7, got_p, got_n,
                     expected_p, expected_n);
            if (judged && (got_p > expected_p + CODE_LIMIT || got_p < expected_p - CODE_LIMIT
                           || got_n > expected_n + CODE_LIMIT || got_n < expected_n - CODE_LIMIT))
                fail($sformatf("trim codes of bit %0d", msb + 7),
                     $sformatf("P %0d N %0d +- %0d", expected_p, expected_n, CODE_LIMIT),
                     $sformatf("P %0d N %0d", got_p, got_n));
        end
    endtask

    task automatic check_after(input real limit);
        real got;
        measure_msb();
        for (int msb = 0; msb < 3; msb++) begin
            got = dnl(128 << msb);
            $display("DNL after calibration at %0d: %+.4f LSB", 128 << msb, got);
            if (got > limit || got < -limit)
                fail($sformatf("DNL after calibration at %0d", 128 << msb),
                     $sformatf("within %.2f LSB", limit), $sformatf("%+.3f LSB", got));
        end
    endtask

    // Codes 0 and 1023 come first, because they set the line
    task automatic check_data_path();
        int  seed;
        real low, high, expected, error, worst;
        codes[0] = 0;
        codes[1] = 1023;
        for (int index = 0; index < 10; index++) begin
            codes[2 + index]  = 1 << index;
            codes[12 + index] = 1023 ^ (1 << index);
        end
        seed = RANDOM_SEED;
        for (int index = 0; index < RANDOM_CODES; index++) codes[22 + index] = $dist_uniform(seed, 0, 1023);
        count = 22 + RANDOM_CODES;
        convert(1'b1);

        low   = weight(10'd0);
        high  = weight(10'd1023);
        worst = 0.0;
        for (int index = 0; index < count; index++) begin
            expected = results[0] + (results[1] - results[0]) * (weight(10'(codes[index])) - low) / (high - low);
            error    = (results[index] - expected) / ((results[1] - results[0]) / 1023.0);
            if (error > worst || -error > worst) worst = error < 0.0 ? -error : error;
            if (error > LEVEL_LIMIT || error < -LEVEL_LIMIT)
                fail($sformatf("level of code %0d", codes[index]),
                     $sformatf("%.6f V +- %.2f LSB", expected, LEVEL_LIMIT), $sformatf("%.6f V", results[index]));
        end
        $display("data path: %0d codes, largest level error %.4f LSB", count, worst);
    endtask

    // Reset while bit 8 is searched
    task automatic interrupt();
        for (int cycle = 0; cycle < WAIT_LIMIT && dut.ctrl.msb != 2'd1; cycle++) @(posedge clk);
        if (dut.ctrl.msb != 2'd1 || cal_done) begin
            fail("search of bit 8 before the interrupting reset", "running", "not reached");
            return;
        end
        repeat (6) @(posedge clk);
        #(PERIOD / 10) rst_n = 1'b0;
        $display("RST_N asserted at %.0f ns with bit 8 searched, trims %h %h", $realtime, dut.trim_p, dut.trim_n);
        #1;
        if (dut.trim_p !== 12'h888 || dut.trim_n !== 12'h888 || cal_done !== 1'b0 || dut.cmp_en !== 1'b0)
            fail("trims, CAL_DONE and comparator enable just after RST_N falls", "888 888 0 0",
                 $sformatf("%h %h %b %b", dut.trim_p, dut.trim_n, cal_done, dut.cmp_en));
        repeat (4) begin
            @(posedge clk);
            if (dut.trim_p !== 12'h888 || dut.trim_n !== 12'h888 || cal_done !== 1'b0)
                fail("trims and CAL_DONE while RST_N is low", "888 888 0",
                     $sformatf("%h %h %b", dut.trim_p, dut.trim_n, cal_done));
        end
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    task automatic plant_three();
        plant(0, 11,  1.0);
        plant(0,  9, -0.75);
        plant(1, 10, -0.75);
        plant(1,  8,  0.75);
    endtask

    initial begin
        bit noisy;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_bench: no +case=NAME");
        noisy = case_name == "noisy";

        // Planted errors once the model has read its parameters
        #1;
        for (int index = 0; index < 2*PORTS; index++) planted[index] = 0.0;
        if      (case_name == "ideal")      begin end
        else if (case_name == "bit9_p")     plant(0, 11, 1.0);
        else if (case_name == "bit8_split") begin plant(0, 9, -0.75); plant(1, 10, -0.75); end
        else if (case_name == "bit7_n")     plant(1, 8, 0.75);
        else if (case_name == "all_three" || case_name == "reset_mid" || noisy) plant_three();
        else $fatal(1, "logic_bench: unknown case %s", case_name);
        if (noisy != (dut.noise_seed != 0 && dut.cmp_noise > 0.0))
            $fatal(1, "logic_bench: case %s with noise seed %0d and comparator noise %g V",
                   case_name, dut.noise_seed, dut.cmp_noise);
        $display("case %s, comparator noise %.1f uV rms, noise seed %0d", case_name, dut.cmp_noise * 1.0e6,
                 dut.noise_seed);

        check_before();

        release_reset();
        if (case_name == "reset_mid") begin
            interrupt();
            release_reset();
        end
        wait_done();
        check_enable();

        check_codes(!noisy);
        check_after(noisy ? NOISY_LIMIT : DNL_LIMIT);
        check_data_path();
        if (cal_done !== 1'b1) fail("CAL_DONE at the end", "1", $sformatf("%b", cal_done));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
