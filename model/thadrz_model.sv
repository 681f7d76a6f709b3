//------------------------------------------------------------------------------
// thadrz_model.sv  Real-number model of the DAC around its logic
//------------------------------------------------------------------------------

module thadrz_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] data,
    output logic       cal_done,
    output real        level
);

    localparam int PORTS  = 25;     // bottom plates of one half
    localparam int GROUPS = 13;     // termination, bits 0 to 6, 7, 8A, 8B, 9A, 9B
    localparam int TABLE  = 256;

    // Units of each bottom plate, and whether they sit in series
    function automatic int units(input int port);
        case (port)
            0, 1:     return 1;
            2:        return 2;
            3:        return 4;
            4:        return 8;
            5:        return 16;
            6:        return 32;
            7:        return 64;
            8:        return 126;
            9, 10:    return 127;
            11, 12:   return 255;
            default:  case ((port - GROUPS) % 4)
                          0:       return 4;
                          1:       return 2;
                          2:       return 1;
                          default: return 2;
                      endcase
        endcase
    endfunction

    function automatic bit series(input int port);
        return port >= GROUPS && (port - GROUPS) % 4 < 2;
    endfunction

    // Group that each trim follows: bit 7, 8A and 9A
    function automatic int trim_group(input int trim_index);
        return trim_index < 4 ? 8 : trim_index < 8 ? 9 : 11;
    endfunction

    //--------------------------------------------------------------------------
    // Parameters from the block simulations
    //--------------------------------------------------------------------------
    real vrefp, vrefn;
    real unit_cap, unit_sigma;
    real cap        [2][2*PORTS];   // bottom plate (both halves) to each top plate
    real cap_ground [2];            // rest of each top plate
    real cap_tops;                  // top plate to top plate
    real ota_offset, ota_cm;
    real ota_vod  [TABLE], ota_gain [TABLE];
    real buf_vin  [TABLE], buf_vout [TABLE];
    int  ota_points, buf_points;
    real cmp_offset, cmp_polarity, cmp_noise, out_noise;

    int  mismatch_seed, noise_seed;
    int  noise_state;

    //--------------------------------------------------------------------------
    // Calibration logic
    //--------------------------------------------------------------------------
    logic        cmp;
    logic [12:0] sel_p, sel_n;
    logic [11:0] trim_p, trim_n;
    logic        cmp_en;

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

    //--------------------------------------------------------------------------
    // Parameter file
    //--------------------------------------------------------------------------
    task automatic load(input string path);
        int    file, count, found;
        string line, key;
        real   first, second, third;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "thadrz_model: cannot open %s", path);
        ota_points = 0;
        buf_points = 0;
        found      = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %g %g %g", key, first, second, third);
            if (key == "cap" && count == 4) begin
                if (first < 0 || first > 1 || second < 0 || second >= 2*PORTS)
                    $fatal(1, "thadrz_model: no such plate in %s: %s", path, line);
                cap[int'(first)][int'(second)] = third;
            end
            else if (key == "cap_ground" && count == 3) begin
                if (first < 0 || first > 1) $fatal(1, "thadrz_model: no such top plate in %s: %s", path, line);
                cap_ground[int'(first)] = second;
            end
            else if (key == "ota_gain" && count == 3) begin
                if (ota_points == TABLE || (ota_points > 0 && first <= ota_vod[ota_points - 1]))
                    $fatal(1, "thadrz_model: OTA table full or out of order in %s: %s", path, line);
                ota_vod[ota_points]  = first;
                ota_gain[ota_points] = second;
                ota_points++;
            end
            else if (key == "buffer" && count == 3) begin
                if (buf_points == TABLE || (buf_points > 0 && first <= buf_vin[buf_points - 1]))
                    $fatal(1, "thadrz_model: buffer table full or out of order in %s: %s", path, line);
                buf_vin[buf_points]  = first;
                buf_vout[buf_points] = second;
                buf_points++;
            end
            else if (count != 2) $fatal(1, "thadrz_model: bad line in %s: %s", path, line);
            else if (key == "vrefp")        begin vrefp        = first; found++; end
            else if (key == "vrefn")        begin vrefn        = first; found++; end
            else if (key == "unit_cap")     begin unit_cap     = first; found++; end
            else if (key == "unit_sigma")   begin unit_sigma   = first; found++; end
            else if (key == "cap_tops")     begin cap_tops     = first; found++; end
            else if (key == "ota_offset")   begin ota_offset   = first; found++; end
            else if (key == "ota_cm")       begin ota_cm       = first; found++; end
            else if (key == "cmp_offset")   begin cmp_offset   = first; found++; end
            else if (key == "cmp_polarity") begin cmp_polarity = first; found++; end
            else if (key == "cmp_noise")    begin cmp_noise    = first; found++; end
            else if (key == "out_noise")    begin out_noise    = first; found++; end
            else $fatal(1, "thadrz_model: unknown parameter in %s: %s", path, line);
        end
        $fclose(file);
        if (found != 11) $fatal(1, "thadrz_model: %s gives %0d of the 11 scalar parameters, or one twice", path, found);
        if (ota_points < 2 || buf_points < 2) $fatal(1, "thadrz_model: %s lacks the OTA or buffer table", path);
        if (cmp_polarity != 1.0 && cmp_polarity != -1.0) $fatal(1, "thadrz_model: %s gives no comparator polarity", path);
        if (unit_cap <= 0.0) $fatal(1, "thadrz_model: %s gives no unit capacitance", path);
    endtask

    // Unit mismatch, each unit drawn on its own
    task automatic draw_mismatch(input int seed);
        int  state;
        real draw, unit_part;
        state = seed;
        for (int half = 0; half < 2; half++)
            for (int port = 0; port < PORTS; port++) begin
                draw = 0.0;
                for (int unit = 0; unit < units(port); unit++)
                    draw += $dist_normal(state, 0, 1000000) * 1.0e-6;
                unit_part = series(port) ? unit_cap / (units(port) * units(port)) : unit_cap;
                cap[half][half*PORTS + port] += unit_part * unit_sigma * draw;
            end
    endtask

    // Extra capacitance on one bottom plate, for planted array errors
    task automatic add_capacitance(input int half, input int port, input real farads);
        cap[half][half*PORTS + port] += farads;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "thadrz_model: no +params=FILE");
        if (!$value$plusargs("mismatch_seed=%d", mismatch_seed)) mismatch_seed = 0;
        if (!$value$plusargs("noise_seed=%d", noise_seed))       noise_seed    = 0;
        load(path);
        if (mismatch_seed != 0) draw_mismatch(mismatch_seed);
        noise_state = noise_seed;
        cmp   = 1'b0;
        level = 0.0;
    end

    //--------------------------------------------------------------------------
    // Tables
    //--------------------------------------------------------------------------
    function automatic real ota_gain_at(input real vod);
        int index;
        index = 0;
        while (index < ota_points - 2 && vod > ota_vod[index + 1]) index++;
        return ota_gain[index] + (ota_gain[index + 1] - ota_gain[index]) * (vod - ota_vod[index])
                                 / (ota_vod[index + 1] - ota_vod[index]);
    endfunction

    function automatic real buffer_at(input real vin);
        int index;
        index = 0;
        while (index < buf_points - 2 && vin > buf_vin[index + 1]) index++;
        return buf_vout[index] + (buf_vout[index + 1] - buf_vout[index]) * (vin - buf_vin[index])
                                 / (buf_vin[index + 1] - buf_vin[index]);
    endfunction

    function automatic real gaussian();
        if (noise_seed == 0) return 0.0;
        return $dist_normal(noise_state, 0, 1000000) * 1.0e-6;
    endfunction

    //--------------------------------------------------------------------------
    // Flip-around transfer
    //--------------------------------------------------------------------------
    // Charge on each top plate is kept from the sample phase to the flip.
    // With e the move of a top plate, Vo the OTA outputs and a bottom plate
    // k at Vs in the sample phase and Vf in the flip:
    //   Ch*e_h - Ctops*e_o = sum_k C_hk*(Vf_k - Vs_k)
    //   e_P - e_N          = -(Vo_P - Vo_N)/A - Vos/(1 + A)
    //   Vo_P + Vo_N        = 2*Vcm
    // A trim that is off stays on VREFN in both phases and drops out.
    real vo_p, vo_n;

    task automatic flip;
        real matrix [4][5];
        real vs [2*PORTS];
        bit  flipped [2*PORTS];
        real gain, ratio, pivot;
        logic [25:0] sel;
        logic [23:0] trim;

        sel  = {sel_n, sel_p};
        trim = {trim_n, trim_p};

        for (int half = 0; half < 2; half++)
            for (int port = 0; port < PORTS; port++) begin
                int index, select;
                index = half*PORTS + port;
                if (port < GROUPS) begin
                    flipped[index] = 1'b1;
                    select         = sel[half*GROUPS + port];
                end else begin
                    flipped[index] = trim[half*12 + port - GROUPS];
                    select         = flipped[index] && sel[half*GROUPS + trim_group(port - GROUPS)];
                end
                vs[index] = select ? vrefp : vrefn;
            end

        gain = ota_gain_at(0.0);
        repeat (2) begin
            // unknowns e_P, e_N, Vo_P, Vo_N
            for (int row = 0; row < 4; row++)
                for (int column = 0; column < 5; column++) matrix[row][column] = 0.0;
            for (int top = 0; top < 2; top++) begin
                matrix[top][top]     = cap_ground[top] + cap_tops;
                matrix[top][1 - top] = -cap_tops;
                for (int index = 0; index < 2*PORTS; index++) begin
                    matrix[top][top] += cap[top][index];
                    if (flipped[index]) begin
                        matrix[top][2 + index / PORTS] -= cap[top][index];
                        matrix[top][4]                 -= cap[top][index] * vs[index];
                    end
                end
            end
            matrix[2][0] = 1.0;
            matrix[2][1] = -1.0;
            matrix[2][2] = 1.0 / gain;
            matrix[2][3] = -1.0 / gain;
            matrix[2][4] = -ota_offset / (1.0 + gain);
            matrix[3][2] = 1.0;
            matrix[3][3] = 1.0;
            matrix[3][4] = 2.0 * ota_cm;

            // Gauss-Jordan with partial pivoting
            for (int column = 0; column < 4; column++) begin
                int best;
                best = column;
                for (int row = column + 1; row < 4; row++)
                    if ((matrix[row][column] < 0 ? -matrix[row][column] : matrix[row][column]) >
                        (matrix[best][column] < 0 ? -matrix[best][column] : matrix[best][column])) best = row;
                for (int entry = 0; entry < 5; entry++) begin
                    real swap;
                    swap = matrix[column][entry];
                    matrix[column][entry] = matrix[best][entry];
                    matrix[best][entry]   = swap;
                end
                pivot = matrix[column][column];
                for (int entry = 0; entry < 5; entry++) matrix[column][entry] /= pivot;
                for (int row = 0; row < 4; row++)
                    if (row != column) begin
                        ratio = matrix[row][column];
                        for (int entry = 0; entry < 5; entry++) matrix[row][entry] -= ratio * matrix[column][entry];
                    end
            end
            vo_p = matrix[2][4];
            vo_n = matrix[3][4];
            gain = ota_gain_at(vo_p - vo_n);
        end
    endtask

    //--------------------------------------------------------------------------
    // One period
    //--------------------------------------------------------------------------
    // The falling CLK edge ends the flip phase of the pattern that the logic
    // set at the edge before, so the level and the decision are taken here,
    // ahead of the logic's own update at the same edge. The decision is
    // captured by the logic on the next rising edge, as in the circuit.
    always @(negedge clk) begin
        flip();

        level = buffer_at(vo_p)
              - buffer_at(vo_n)
              + out_noise * gaussian();
        if (cmp_en)
            cmp = cmp_polarity * (vo_p - vo_n + cmp_offset + cmp_noise * gaussian()) > 0.0;
        else
            cmp = 1'b0;
    end

endmodule
