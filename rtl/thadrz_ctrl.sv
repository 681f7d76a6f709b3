//------------------------------------------------------------------------------
// thadrz_ctrl.sv  Data register and MSB trim calibration
//------------------------------------------------------------------------------

module thadrz_ctrl #(
    parameter int WAIT_CYCLES = 20
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  data,
    input  logic        cmp,
    output logic [12:0] sel_p,
    output logic [12:0] sel_n,
    output logic [11:0] trim_p,
    output logic [11:0] trim_n,
    output logic        cmp_en,
    output logic        cal_done
);

    // Switch group order of sel_p and sel_n:
    //   0 termination, 1..7 bits 0..6, 8 bit 7, 9 bit 8A, 10 bit 8B, 11 bit 9A, 12 bit 9B
    // Trim order: [3:0] bit 7, [7:4] bit 8, [11:8] bit 9, index 3 weighs 2 units.

    typedef enum logic [1:0] {WAITING, SEARCH, DONE} state_t;

    localparam logic [3:0] MID_CODE = 4'b1000;

    state_t      state;
    logic [4:0]  wait_count;
    logic [1:0]  msb;           // 0 bit 7, 1 bit 8, 2 bit 9
    logic        exchanged;
    logic [1:0]  step;          // trial bit is 3 - step
    logic [3:0]  code;
    logic [3:0]  first_code;
    logic [1:0]  age;
    logic [1:0]  votes;
    logic [3:0]  code_p [3];
    logic [3:0]  code_n [3];
    logic [9:0]  data_q;
    logic        cmp_q;

    // Comparator capture
    // STROBE comes just after falling CLK, so the decision is taken half a
    // period later on rising CLK to stay clear of the next strobe.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cmp_q <= 1'b0;
        else        cmp_q <= cmp;

    logic [3:0] trial;
    logic       majority;
    logic       heavy;
    logic [1:0] heavy_votes;
    logic       keep_light;
    logic [3:0] next_code;
    logic [4:0] code_sum;
    logic [3:0] upper_half;

    assign trial       = code | (4'b1000 >> step);
    assign majority    = step[1];
    assign heavy       = exchanged ? ~cmp_q : cmp_q;
    assign heavy_votes = votes + {1'b0, heavy};
    assign keep_light  = majority ? (heavy_votes < 2) : ~heavy;
    assign next_code   = keep_light ? trial : code;

    // Mean of the two searches plus half a code, split between the halves
    assign code_sum   = {1'b0, first_code} + {1'b0, next_code} + 5'd1;
    assign upper_half = (code_sum[4:1] == 4'd15 && code_sum[0]) ? 4'd15 : code_sum[4:1] + {3'b0, code_sum[0]};

    // Data register
    // Left out of the reset, because conversion goes on while RST_N is low.
    always_ff @(negedge clk)
        data_q <= data;

    // Calibration sequence
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAITING;
            wait_count <= '0;
            msb        <= '0;
            exchanged  <= 1'b0;
            step       <= '0;
            code       <= '0;
            first_code <= '0;
            age        <= '0;
            votes      <= '0;
            for (int i = 0; i < 3; i++) begin
                code_p[i] <= MID_CODE;
                code_n[i] <= MID_CODE;
            end
        end else begin
            case (state)
                WAITING:
                    if (wait_count == 5'(WAIT_CYCLES - 1)) state <= SEARCH;
                    else                                   wait_count <= wait_count + 1'b1;

                SEARCH:
                    if (age == 0) begin
                        age <= 2'd1;
                    end else if (majority && age != 2'd3) begin
                        votes <= heavy_votes;
                        age   <= age + 1'b1;
                    end else begin
                        age   <= '0;
                        votes <= '0;
                        if (step != 2'd3) begin
                            step <= step + 1'b1;
                            code <= next_code;
                        end else begin
                            step <= '0;
                            code <= '0;
                            if (!exchanged) begin
                                first_code <= next_code;
                                exchanged  <= 1'b1;
                            end else begin
                                exchanged   <= 1'b0;
                                code_p[msb] <= upper_half;
                                code_n[msb] <= code_sum[4:1];
                                if (msb == 2'd2) state <= DONE;
                                else             msb   <= msb + 1'b1;
                            end
                        end
                    end

                default: ;
            endcase
        end
    end

    // Switch patterns
    logic [12:0] convert_p, convert_n, calib_p, calib_n;
    logic [12:0] under_test, lower, upper_a;

    assign convert_p = {data_q[9], data_q[9], data_q[8], data_q[8], data_q[7:0], 1'b0};
    assign convert_n = {~data_q[9], ~data_q[9], ~data_q[8], ~data_q[8], ~data_q[7:0], 1'b0};

    always_comb begin
        case (msb)
            2'd0:    begin under_test = 13'h0100; lower = 13'h00ff; upper_a = 13'h0a00; end
            2'd1:    begin under_test = 13'h0600; lower = 13'h01ff; upper_a = 13'h0800; end
            default: begin under_test = 13'h1800; lower = 13'h07ff; upper_a = 13'h0000; end
        endcase
        calib_p = under_test | upper_a;
        calib_n = lower | upper_a;
    end

    always_comb begin
        sel_p = convert_p;
        sel_n = convert_n;
        if (state == SEARCH) begin
            sel_p = exchanged ? calib_n : calib_p;
            sel_n = exchanged ? calib_p : calib_n;
        end
    end

    // Trim codes
    always_comb begin
        trim_p = {code_p[2], code_p[1], code_p[0]};
        trim_n = {code_n[2], code_n[1], code_n[0]};
        if (state == SEARCH) begin
            trim_p[msb*4 +: 4] = trial;
            trim_n[msb*4 +: 4] = trial;
        end
    end

    // Comparator enable
    // Held low outside the search, so that the latch rests in reset and the
    // preamplifier is off through the full-scale conversions. The strobe at
    // the enabling edge itself is discarded (age 0), so the comparator wakes
    // and stores its offset within the first period of the search.
    assign cmp_en   = (state == SEARCH);
    assign cal_done = (state == DONE);

endmodule
