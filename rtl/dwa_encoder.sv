// DWA element encoder

module dwa_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    input  logic        test_hold,
    input  logic        test_one,
    input  logic [3:0]  test_sel,
    output logic [14:0] sel
);

    logic [3:0]  pointer;
    logic [3:0]  code;
    logic [4:0]  sum;
    logic        wrap;
    logic [3:0]  next_pointer;
    logic [14:0] old_vector;
    logic [14:0] new_vector;
    logic [14:0] rotated;
    logic [14:0] single;

    // Count the ones, so a bubble in the code is absorbed
    always_comb begin
        code = 4'd0;
        for (int i = 0; i < 15; i++)
            code = code + 4'(therm[i]);
    end

    // Wrap is the carry past 15, so code 15 selects every element
    assign sum          = {1'b0, pointer} + {1'b0, code};
    assign wrap         = sum >= 5'd15;
    assign next_pointer = wrap ? 4'(sum - 5'd15) : sum[3:0];

    // Decode both pointers, bit i set at or above the pointer
    always_comb begin
        for (int i = 0; i < 15; i++) begin
            old_vector[i] = 4'(i) >= pointer;
            new_vector[i] = 4'(i) >= next_pointer;
        end
    end

    assign rotated = wrap ? ~(old_vector ^ new_vector) : (old_vector ^ new_vector);

    // Select one element in test mode, none for test_sel 15
    always_comb begin
        single = 15'd0;
        if (test_sel != 4'd15)
            single[test_sel] = 1'b1;
    end

    // Register the pointer and the selection
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 4'd0;
            sel     <= 15'd0;
        end else begin
            if (!test_hold && !test_one)
                pointer <= next_pointer;
            sel <= test_one ? single : rotated;
        end
    end

endmodule
