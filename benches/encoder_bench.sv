// DWA encoder self-checking bench

`timescale 1ns / 1ps

module encoder_bench;

    localparam int      ELEMENTS         = 15;
    localparam int      CODES            = 16;
    localparam realtime HALF_PERIOD      = 177.154ns;
    localparam realtime CKE_DELAY        = 6ns;
    localparam int      RESET_CYCLES     = 4;
    localparam int      BUBBLE_CYCLES    = 1000;
    localparam int      HOLD_CYCLES      = 600;
    localparam int      ONE_CYCLES       = 800;
    localparam int      RESETS           = 8;
    localparam int      SEGMENT_CYCLES   = 50;
    localparam int      LONGEST_RUN      = 6;
    localparam int      MAX_CYCLES       = 10000;
    localparam int      SHOWN_MISMATCHES = 10;

    localparam int GROUPS = 7;
    localparam int RESET = 0, EXTREMES = 1, EVERY_CODE = 2, BUBBLES = 3, HOLD = 4, ONE = 5, MID_RESET = 6;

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

    // Encoder under test
    logic        rst_n = 1'b1;
    logic [14:0] therm = '0;
    logic        test_hold = 1'b0;
    logic        test_one = 1'b0;
    logic [3:0]  test_sel = 4'd15;
    logic [14:0] sel;

    dwa_encoder encoder (
        .clk       (cke),
        .rst_n     (rst_n),
        .therm     (therm),
        .test_hold (test_hold),
        .test_one  (test_one),
        .test_sel  (test_sel),
        .sel       (sel)
    );

    // Reference model of the rotation
    int          model_pointer;
    int          expected_from;
    logic [14:0] expected;

    function automatic logic [14:0] rotation(int pointer, int code);
        logic [14:0] chosen = '0;
        for (int i = 0; i < code; i++)
            chosen[(pointer + i) % ELEMENTS] = 1'b1;
        return chosen;
    endfunction

    function automatic logic [14:0] single(logic [3:0] element);
        logic [14:0] chosen = '0;
        for (int i = 0; i < ELEMENTS; i++)
            chosen[i] = 32'(element) == i;
        return chosen;
    endfunction

    always @(posedge cke or negedge rst_n) begin
        if (!rst_n) begin
            model_pointer <= 0;
            expected_from <= 0;
            expected      <= '0;
        end else begin
            expected_from <= model_pointer;
            expected <= test_one ? single(test_sel) : rotation(model_pointer, $countones(therm));
            if (!test_one && !test_hold)
                model_pointer <= (model_pointer + $countones(therm)) % ELEMENTS;
        end
    end

    // Fixed-seed xorshift generator
    logic [31:0] random_state = 32'h1d87_2b41;

    function automatic int random_below(int limit);
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return int'(random_state % 32'(limit));
    endfunction

    function automatic logic [14:0] thermometer(int code);
        logic [14:0] vector = '0;
        for (int i = 0; i < code; i++)
            vector[i] = 1'b1;
        return vector;
    endfunction

    // Code with bubbles near its top, or scattered
    function automatic logic [14:0] bubbled(int code);
        logic [14:0] vector = thermometer(code);
        int          kind = random_below(4);
        logic [3:0]  one;
        logic [3:0]  zero;
        logic        bit_value;
        if (kind == 3) begin
            for (int i = ELEMENTS - 1; i > 0; i--) begin
                one = 4'(random_below(i + 1));
                bit_value = vector[i];
                vector[i] = vector[one];
                vector[one] = bit_value;
            end
        end else if (code > 0 && code < ELEMENTS) begin
            for (int bubble = 0; bubble < kind; bubble++) begin
                one = 4'(code - 1 - random_below(code < 3 ? code : 3));
                zero = 4'(code + random_below(ELEMENTS - code < 3 ? ELEMENTS - code : 3));
                bit_value = vector[one];
                vector[one] = vector[zero];
                vector[zero] = bit_value;
            end
        end
        return vector;
    endfunction

    function automatic logic [14:0] random_code();
        return bubbled(random_below(CODES));
    endfunction

    // Counts by group
    int    group = RESET;
    int    cycles = 0;
    int    shown = 0;
    int    group_cycles [GROUPS];
    int    group_checks [GROUPS];
    int    group_mismatches [GROUPS];
    int    group_gaps [GROUPS];
    bit    covered [CODES][ELEMENTS];
    bit    sel_covered [CODES];

    function automatic string group_name(int index);
        case (index)
            RESET:      return "reset";
            EXTREMES:   return "extremes";
            EVERY_CODE: return "every_code";
            BUBBLES:    return "bubbles";
            HOLD:       return "test_hold";
            ONE:        return "test_one";
            default:    return "mid_reset";
        endcase
    endfunction

    task automatic check(string moment);
        group_checks[group]++;
        if (sel !== expected) begin
            group_mismatches[group]++;
            if (shown < SHOWN_MISMATCHES)
                $display("encoder_bench: mismatch in %s, cycle %0d%s: sel %b, model %b (from pointer %0d)",
                         group_name(group), cycles, moment, sel, expected, expected_from);
            shown++;
        end
    endtask

    // Drive a cycle at falling CLK, check it at the next
    task automatic drive(logic [14:0] code, logic hold, logic one, logic [3:0] element, logic reset_n);
        rst_n     = reset_n;
        therm     = code;
        test_hold = hold;
        test_one  = one;
        test_sel  = element;
        if (reset_n && !hold && !one)
            covered[$countones(code)][model_pointer] = 1'b1;
        if (reset_n && one)
            sel_covered[element] = 1'b1;
        @(negedge clk);
        check("");
        cycles++;
        group_cycles[group]++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "encoder_bench: more than %0d cycles", MAX_CYCLES);
    endtask

    task automatic normal(logic [14:0] code);
        drive(code, 1'b0, 1'b0, 4'(random_below(CODES)), 1'b1);
    endtask

    // Walk the pointer with one real code
    task automatic walk(int pointer);
        normal(thermometer((pointer - model_pointer + ELEMENTS) % ELEMENTS));
    endtask

    task automatic start_group(int index);
        group = index;
        for (int code = 0; code < CODES; code++) begin
            sel_covered[code] = 1'b0;
            for (int pointer = 0; pointer < ELEMENTS; pointer++)
                covered[code][pointer] = 1'b0;
        end
    endtask

    // Close a group, a gap for each pair missed
    task automatic end_group(int lowest_code, int highest_code, int step);
        for (int code = lowest_code; code <= highest_code; code += step)
            for (int pointer = 0; pointer < ELEMENTS; pointer++)
                if (!covered[code][pointer]) begin
                    $display("encoder_bench: %s never ran code %0d at pointer %0d", group_name(group), code, pointer);
                    group_gaps[group]++;
                end
        report_group();
    endtask

    task automatic report_group();
        if (group_checks[group] == 0) begin
            $display("encoder_bench: %s made no check", group_name(group));
            group_gaps[group]++;
        end
        $display("encoder_bench: group %s cycles %0d checks %0d mismatches %0d gaps %0d", group_name(group),
                 group_cycles[group], group_checks[group], group_mismatches[group], group_gaps[group]);
    endtask

    // Alternate runs of normal and test cycles
    int run_left = 0;
    bit in_test = 1'b0;

    function automatic bit next_in_test();
        if (run_left == 0) begin
            in_test = !in_test;
            run_left = 1 + random_below(LONGEST_RUN);
        end
        run_left--;
        return in_test;
    endfunction

    bit was_in_test;
    int entries = 0;
    int failures = 0;
    logic [3:0] element = 4'd0;
    int reset_cycle;
    int reset_offset;
    int reset_length;

    initial begin
        rst_n = 1'b0;
        @(negedge clk);

        // Reset with the clock running and the inputs moving
        start_group(RESET);
        for (int i = 0; i < RESET_CYCLES; i++)
            drive(random_code(), 1'(random_below(2)), 1'(random_below(2)), 4'(random_below(CODES)), 1'b0);
        report_group();

        // Codes 0 and 15 at every pointer
        start_group(EXTREMES);
        for (int pointer = 0; pointer < ELEMENTS; pointer++) begin
            walk(pointer);
            normal(thermometer(0));
            normal(thermometer(15));
        end
        end_group(0, 15, 15);

        // Every code at every pointer
        start_group(EVERY_CODE);
        for (int pointer = 0; pointer < ELEMENTS; pointer++)
            for (int code = 0; code < CODES; code++) begin
                walk(pointer);
                normal(thermometer(code));
            end
        end_group(0, 15, 1);

        // Random codes with bubbles
        start_group(BUBBLES);
        for (int i = 0; i < BUBBLE_CYCLES; i++)
            normal(random_code());
        report_group();

        // test_hold entered and left mid-stream
        start_group(HOLD);
        run_left = 0;
        in_test = 1'b1;
        for (int i = 0; i < HOLD_CYCLES; i++)
            drive(random_code(), next_in_test(), 1'b0, 4'(random_below(CODES)), 1'b1);
        report_group();

        // test_one entered and left mid-stream, every test_sel
        start_group(ONE);
        run_left = 0;
        in_test = 1'b0;
        for (int i = 0; i < ONE_CYCLES; i++) begin
            was_in_test = in_test;
            if (next_in_test()) begin
                if (!was_in_test)
                    element = 4'(entries++ % CODES);
                else if (random_below(4) == 0)
                    element = 4'(random_below(CODES));
                drive(random_code(), 1'(random_below(2)), 1'b1, element, 1'b1);
            end else begin
                normal(random_code());
            end
        end
        for (int code = 0; code < CODES; code++)
            if (!sel_covered[code]) begin
                $display("encoder_bench: test_one never ran with test_sel %0d", code);
                group_gaps[group]++;
            end
        report_group();

        // Reset asserted mid-cycle, held 1 to 3 cycles
        start_group(MID_RESET);
        for (int segment = 0; segment < RESETS; segment++) begin
            reset_cycle = 10 + random_below(30);
            reset_length = 1 + random_below(3);
            reset_offset = 1 + random_below(350);
            for (int i = 0; i < SEGMENT_CYCLES; i++) begin
                if (i == reset_cycle) begin
                    fork
                        drive(random_code(), 1'(random_below(2)), 1'(random_below(2)), 4'(random_below(CODES)), 1'b1);
                        begin
                            /* verilator lint_off ZERODLY */
                            #(reset_offset * 1ns) rst_n = 1'b0;
                            /* verilator lint_on ZERODLY */
                            #1ns check(" just after reset");
                        end
                    join
                end else if (i > reset_cycle && i <= reset_cycle + reset_length) begin
                    drive(random_code(), 1'(random_below(2)), 1'(random_below(2)), 4'(random_below(CODES)), 1'b0);
                end else begin
                    drive(random_code(), 1'(random_below(4) == 0), 1'(random_below(4) == 0), 4'(random_below(CODES)),
                          1'b1);
                end
            end
        end
        report_group();

        // Print the summary
        for (int index = 0; index < GROUPS; index++)
            failures += group_mismatches[index] + group_gaps[index];
        $display("encoder_bench: summary groups %0d cycles %0d checks %0d failures %0d", GROUPS, cycles,
                 group_checks.sum(), failures);
        $finish;
    end

endmodule
