`timescale 1ns / 1ps

module kolstep_trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic       cmp,
    output logic [4:0] trim_code,
    output logic       half,
    output logic       trim_done
);

    localparam logic [4:0] RESET_CODE = 5'd14;
    localparam logic [2:0] HALF_TRIAL = 3'd5;

    logic       busy;
    logic       settled;
    logic [2:0] trial;

    // a trial holds its code for two periods, settling then resolving,
    // and cmp is sampled on the edge that ends the second one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_code <= RESET_CODE;
            half      <= 1'b0;
            trim_done <= 1'b0;
            busy      <= 1'b0;
            settled   <= 1'b0;
            trial     <= 3'd0;
        end else if (trim_load) begin
            trim_code <= trim_in;
            half      <= 1'b0;
            trim_done <= 1'b0;
            busy      <= 1'b0;
            settled   <= 1'b0;
            trial     <= 3'd0;
        end else if (!busy) begin
            if (trim_start) begin
                trim_code <= 5'b10000;
                half      <= 1'b0;
                trim_done <= 1'b0;
                busy      <= 1'b1;
                settled   <= 1'b0;
                trial     <= 3'd4;
            end
        end else if (!settled) begin
            settled <= 1'b1;
        end else begin
            settled <= 1'b0;
            if (trial == HALF_TRIAL) begin
                // rounding trial: iout still below vtrim with half a step added
                if (!cmp && trim_code != 5'd31)
                    trim_code <= trim_code + 5'd1;
                half      <= 1'b0;
                trim_done <= 1'b1;
                busy      <= 1'b0;
            end else begin
                if (cmp)
                    trim_code[trial] <= 1'b0;
                if (trial == 3'd0) begin
                    half  <= 1'b1;
                    trial <= HALF_TRIAL;
                end else begin
                    trim_code[trial - 3'd1] <= 1'b1;
                    trial <= trial - 3'd1;
                end
            end
        end
    end

endmodule
