//------------------------------------------------------------------------------
// run_model.sv  Calibration, measured codes and a tone on the model
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module run_model;

    int MEASURED [8] = '{0, 1023, 127, 128, 255, 256, 511, 512};
    localparam real   PI           = 3.14159265358979;
    localparam int    CAL_LIMIT    = 400;

    logic       clk   = 1'b0;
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
    initial begin
        clk = 1'b1;
        forever #50 clk = ~clk;
    end

    //--------------------------------------------------------------------------
    // Conversions
    //--------------------------------------------------------------------------
    // D changes on rising CLK and is captured on the next falling edge; the
    // level of that period is ready at the falling edge after, so it is read
    // two rising edges after the code was set.
    int  codes   [16384];
    real results [16384];
    int  count;

    task automatic convert;
        for (int index = 0; index < count + 2; index++) begin
            @(posedge clk);
            if (index >= 2)    results[index - 2] = level;
            if (index < count) data = 10'(codes[index]);
        end
    endtask

    // Each measured code follows a full-scale code of the other sign
    task automatic measure(input string path);
        int file;
        for (int index = 0; index < 8; index++) begin
            codes[2*index]     = MEASURED[index] < 512 ? 1023 : 0;
            codes[2*index + 1] = MEASURED[index];
        end
        count = 16;
        convert();
        file = $fopen(path, "w");
        for (int index = 0; index < 8; index++) $fdisplay(file, "%0d %.9e", MEASURED[index], results[2*index + 1]);
        $fclose(file);
    endtask

    task automatic ramp(input string path);
        int file;
        for (int code = 0; code < 1024; code++) codes[code] = code;
        count = 1024;
        convert();
        file = $fopen(path, "w");
        for (int code = 0; code < 1024; code++) $fdisplay(file, "%0d %.9e", code, results[code]);
        $fclose(file);
    endtask

    // Full-scale tone on bin B of N points, coherent
    task automatic tone(input string path, input int points, input int tone_bin);
        int  file;
        real phase;
        for (int index = 0; index < points; index++) begin
            phase = 2.0 * PI * tone_bin * index / points;
            codes[index] = int'($floor(511.5 + 511.5 * $sin(phase) + 0.5));
        end
        count = points;
        convert();
        file = $fopen(path, "w");
        $fdisplay(file, "# tone bin %0d of %0d", tone_bin, points);
        for (int index = 0; index < points; index++) $fdisplay(file, "%0d %.9e", index, results[index]);
        $fclose(file);
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    initial begin
        string folder;
        int    points, tone_bin, cycles, file;

        if (!$value$plusargs("out=%s", folder))        $fatal(1, "run_model: no +out=FOLDER");
        if (!$value$plusargs("points=%d", points))     points   = 4096;
        if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 491;

        // reset, then the measured codes in the idle cycles before the search
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        measure({folder, "/levels_pre.txt"});

        cycles = 0;
        while (!cal_done && cycles < CAL_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (!cal_done) $fatal(1, "run_model: calibration not done after %0d cycles", CAL_LIMIT);
        cycles += 18;

        measure({folder, "/levels_cal.txt"});
        // The ramp records static levels, so the output noise is left out
        if ($test$plusargs("ramp")) begin
            real noise;
            noise         = dut.out_noise;
            dut.out_noise = 0.0;
            ramp({folder, "/ramp.txt"});
            dut.out_noise = noise;
        end
        if (points > 16384) $fatal(1, "run_model: at most 16384 points");
        if (points > 0) tone({folder, "/tone.txt"}, points, tone_bin);

        file = $fopen({folder, "/calibration.txt"}, "w");
        $fdisplay(file, "cal_cycles %0d", cycles);
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            $fdisplay(file, "trim_p%0d %0d", bit_index + 7, dut.trim_p[4*bit_index +: 4]);
            $fdisplay(file, "trim_n%0d %0d", bit_index + 7, dut.trim_n[4*bit_index +: 4]);
        end
        $fclose(file);
        $finish;
    end

endmodule
