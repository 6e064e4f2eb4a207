// DTC gain from the channel word, G0 * (2 - N / 30.72), by serial shift and add
//
// A start pulse runs two multiplies on one adder, most significant bit first: N (24 fraction bits)
// times 1/30.72 for 16 edges, then G0 times the ratio 2 - N / 30.72 for 12 edges. The ratio and the
// final rounding and clamp to 12 bits each take an edge of their own after their multiply, and done
// pulses with the gain 30 edges after the edge that takes start. A start during a calculation
// begins it again.
`timescale 1ns / 1ps

module gain_from_n #(
    parameter int ResetGain = 3304
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] g0,
    input  logic [5:0]  n_int,
    input  logic [23:0] frac,
    output logic [11:0] gain,
    output logic        done
);

    // 25/768 is 1/30.72 exactly, taken to 20 fraction bits
    localparam logic [15:0] InverseN0 = 16'd34133;

    localparam logic [2:0] Idle = 3'd0;
    localparam logic [2:0] Scale = 3'd1;
    localparam logic [2:0] Ratio = 3'd2;
    localparam logic [2:0] Multiply = 3'd3;
    localparam logic [2:0] Round = 3'd4;

    logic [2:0]  phase;
    logic [3:0]  bit_index;
    logic [45:0] sum;
    logic [17:0] ratio;

    // one adder for both multiplies
    logic [29:0] addend;
    logic [45:0] sum_next;
    logic [17:0] scaled;
    logic [29:0] rounded;
    logic [13:0] gain_wide;

    assign addend    = phase == Scale ? (InverseN0[bit_index] ? {n_int, frac} : 30'd0)
                                      : (g0[bit_index] ? {12'd0, ratio} : 30'd0);
    assign sum_next  = {sum[44:0], 1'b0} + {16'd0, addend};
    assign scaled    = 18'((sum + (46'd1 << 27)) >> 28);
    assign rounded   = sum[29:0] + (30'd1 << 15);
    assign gain_wide = rounded[29:16];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= Idle;
            bit_index <= '0;
            sum       <= '0;
            ratio     <= '0;
            gain      <= 12'(ResetGain);
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase     <= Scale;
                bit_index <= 4'd15;
                sum       <= '0;
            end else begin
                case (phase)
                    Scale: begin
                        sum       <= sum_next;
                        bit_index <= bit_index - 4'd1;
                        if (bit_index == 4'd0) phase <= Ratio;
                    end
                    Ratio: begin
                        phase     <= Multiply;
                        bit_index <= 4'd11;
                        sum       <= '0;
                        ratio     <= scaled > 18'd131072 ? 18'd0 : 18'd131072 - scaled;
                    end
                    Multiply: begin
                        sum       <= sum_next;
                        bit_index <= bit_index - 4'd1;
                        if (bit_index == 4'd0) phase <= Round;
                    end
                    Round: begin
                        phase <= Idle;
                        gain  <= gain_wide > 14'd4095 ? 12'd4095 : gain_wide[11:0];
                        done  <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
