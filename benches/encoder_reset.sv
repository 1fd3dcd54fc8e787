// DWA encoder reset test

`timescale 1ns / 1ps

module encoder_reset;

    localparam int  HISTORIES      = 5;
    localparam int  ELEMENTS       = 15;
    localparam real HALF_PERIOD    = 177.154;
    localparam real CKE_DELAY      = 6.0;
    localparam int  HISTORY_CYCLES = 20;
    localparam int  RESET_CYCLES   = 3;
    localparam int  RUN_CYCLES     = 40;

    localparam int INPUTS_X = 0, INPUTS_Z = 1, RANDOM_INPUTS = 2, TEST_MODES = 3, RESET_AGAIN = 4;

    // CLK, and the encoder's clock CKE 6 ns behind it
    logic clk = 1'b0;
    logic cke = 1'b0;

    initial forever begin
        #HALF_PERIOD clk = 1'b1;
        #CKE_DELAY cke = 1'b1;
        #(HALF_PERIOD - CKE_DELAY) clk = 1'b0;
        #CKE_DELAY cke = 1'b0;
        #(HALF_PERIOD - CKE_DELAY);
    end

    // One encoder a history, all unknown at power-up
    logic        clock_known [HISTORIES];
    logic        rst_n [HISTORIES];
    logic [14:0] therm [HISTORIES];
    logic        test_hold [HISTORIES];
    logic        test_one [HISTORIES];
    logic [3:0]  test_sel [HISTORIES];
    logic [14:0] sel [HISTORIES];

    for (genvar h = 0; h < HISTORIES; h++) begin : history
        wire encoder_clock = clock_known[h] ? cke : 1'bx;

        dwa_encoder encoder (
            .clk       (encoder_clock),
            .rst_n     (rst_n[h]),
            .therm     (therm[h]),
            .test_hold (test_hold[h]),
            .test_one  (test_one[h]),
            .test_sel  (test_sel[h]),
            .sel       (sel[h])
        );
    end

    // Fixed-seed xorshift generator a history
    logic [31:0] random_state [HISTORIES];
    int          samples [HISTORIES];
    int          unknown [HISTORIES];

    function automatic int random_below(int h, int limit);
        logic [31:0] state;
        state = random_state[h];
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        random_state[h] = state;
        return state % limit;
    endfunction

    function automatic string history_name(int h);
        case (h)
            INPUTS_X:      return "inputs_x";
            INPUTS_Z:      return "inputs_z";
            RANDOM_INPUTS: return "random_inputs";
            TEST_MODES:    return "test_modes";
            default:       return "reset_again";
        endcase
    endfunction

    // Count output bits that are not 0 or 1
    task automatic sample(int h);
        samples[h]++;
        for (int i = 0; i < ELEMENTS; i++)
            if (sel[h][i] !== 1'b0 && sel[h][i] !== 1'b1)
                unknown[h]++;
    endtask

    // Drive known inputs, test modes where asked
    task automatic drive(int h, bit modes);
        therm[h]     = 15'(random_below(h, 1 << ELEMENTS));
        test_hold[h] = modes ? 1'(random_below(h, 2)) : 1'b0;
        test_one[h]  = modes ? 1'(random_below(h, 2)) : 1'b0;
        test_sel[h]  = 4'(random_below(h, 16));
    endtask

    task automatic float_inputs(int h, logic level);
        rst_n[h]     = level;
        therm[h]     = {ELEMENTS{level}};
        test_hold[h] = level;
        test_one[h]  = level;
        test_sel[h]  = {4{level}};
    endtask

    // Assert reset mid-cycle, release it and run
    task automatic reset_and_run(int h, bit keep_inputs);
        #(1 + random_below(h, 300)) rst_n[h] = 1'b0;
        #1 sample(h);
        for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
            @(negedge clk);
            sample(h);
            if (!keep_inputs || cycle > 0)
                drive(h, 1'b1);
        end
        @(negedge clk);
        sample(h);
        rst_n[h] = 1'b1;
        drive(h, 1'b1);
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk);
            sample(h);
            drive(h, 1'b1);
        end
    endtask

    task automatic run_history(int h);
        random_state[h] = 32'h6b8b_4567 + 32'(h);
        samples[h] = 0;
        unknown[h] = 0;
        case (h)
            INPUTS_X: begin
                float_inputs(h, 1'bx);
                clock_known[h] = 1'bx;
                repeat (HISTORY_CYCLES / 2) @(negedge clk);
                clock_known[h] = 1'b1;
                repeat (HISTORY_CYCLES / 2) @(negedge clk);
                reset_and_run(h, 1'b1);
            end
            INPUTS_Z: begin
                float_inputs(h, 1'bz);
                clock_known[h] = 1'b1;
                repeat (HISTORY_CYCLES) @(negedge clk);
                reset_and_run(h, 1'b1);
            end
            RANDOM_INPUTS: begin
                rst_n[h] = 1'b1;
                clock_known[h] = 1'b1;
                repeat (HISTORY_CYCLES) begin
                    drive(h, 1'b0);
                    @(negedge clk);
                end
                reset_and_run(h, 1'b0);
            end
            TEST_MODES: begin
                rst_n[h] = 1'b1;
                clock_known[h] = 1'b1;
                repeat (HISTORY_CYCLES) begin
                    drive(h, 1'b1);
                    @(negedge clk);
                end
                reset_and_run(h, 1'b0);
            end
            default: begin
                float_inputs(h, 1'bx);
                clock_known[h] = 1'b1;
                @(negedge clk);
                reset_and_run(h, 1'b1);
                reset_and_run(h, 1'b0);
            end
        endcase
        $display("encoder_reset: history %s samples %0d unknown %0d", history_name(h), samples[h], unknown[h]);
    endtask

    int total_samples = 0;
    int total_unknown = 0;

    initial begin
        fork
            run_history(INPUTS_X);
            run_history(INPUTS_Z);
            run_history(RANDOM_INPUTS);
            run_history(TEST_MODES);
            run_history(RESET_AGAIN);
        join

        // Print the summary
        for (int h = 0; h < HISTORIES; h++) begin
            total_samples += samples[h];
            total_unknown += unknown[h];
        end
        $display("encoder_reset: summary histories %0d samples %0d unknown_outputs %0d", HISTORIES, total_samples,
                 total_unknown);
        $finish;
    end

endmodule
