`timescale 1ns / 1ps

module trim_reset_tb;

    localparam int OUTPUT_BITS = 7;
    localparam int CLOCK_EDGES = 8;
    localparam int EXPECTED_SAMPLES = OUTPUT_BITS * (1 + CLOCK_EDGES);

    logic       clk;
    logic       rst_n;
    logic       trim_start;
    logic       trim_load;
    logic [4:0] trim_in;
    logic       cmp;
    logic [4:0] trim_code;
    logic       half;
    logic       trim_done;

    int unknown_outputs = 0;
    int outputs_sampled = 0;
    int wrong_outputs = 0;

    kolstep_trim_sar dut (
        .clk(clk), .rst_n(rst_n), .trim_start(trim_start), .trim_load(trim_load),
        .trim_in(trim_in), .cmp(cmp),
        .trim_code(trim_code), .half(half), .trim_done(trim_done));

    task automatic sample(input string moment);
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {trim_code, half, trim_done};
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            outputs_sampled++;
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_outputs++;
        end
        if (outputs !== {5'd14, 1'b0, 1'b0})
            wrong_outputs++;
        $display("sample %s: trim_code %b half %b trim_done %b", moment, trim_code, half, trim_done);
    endtask

    initial begin
        clk = 1'bx;
        trim_start = 1'bx;
        trim_load = 1'bx;
        trim_in = 5'bx;
        cmp = 1'bx;

        // reset falls from high, with no clock yet
        rst_n = 1'b1;
        #20 rst_n = 1'b0;
        #1 sample("after the fall of rst_n");

        // clock runs under reset, every other input still unknown
        for (int edge_count = 0; edge_count < CLOCK_EDGES; edge_count++) begin
            #499 clk = (edge_count % 2 == 0);
            #1 sample(clk ? "after a rising edge" : "after a falling edge");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("outputs_sampled = %0d", outputs_sampled);
        $display("reset_value_misses = %0d", wrong_outputs);
        if (outputs_sampled != EXPECTED_SAMPLES)
            $fatal(1, "%0d outputs sampled, %0d expected", outputs_sampled, EXPECTED_SAMPLES);
        $finish;
    end

endmodule
