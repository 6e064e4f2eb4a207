// Fractional accumulator for the DTC code and the divider modulus
//
// On every falling edge of the buffered reference the 24-bit accumulator adds the fraction F,
// and its carry lifts the modulus from n_int to n_int + 1. The DTC code is the residue
// (2^24 - acc) / 2^24 times the gain, which carries two fraction bits, rounded and clamped
// to 1023. The values set at the falling edge after reference edge k - 1 serve edge k, and
// while en is low the accumulator is held at zero for integer-N operation.
`timescale 1ns / 1ps

module frac_acc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  n_int,
    input  logic [23:0] frac,
    input  logic [11:0] gain,
    input  logic        en,
    output logic [9:0]  code,
    output logic [5:0]  mod,
    output logic        sat
);

    localparam logic [24:0] ResidueOne = 25'd1 << 24;

    logic [23:0] acc;
    logic        carry;
    logic        started;
    logic [9:0]  code_held;
    logic        sat_held;

    // next accumulator state
    logic [24:0] sum;
    logic [23:0] acc_next;
    logic        carry_next;

    assign sum        = {1'b0, acc} + {1'b0, frac};
    assign acc_next   = en ? sum[23:0] : 24'd0;
    assign carry_next = en & sum[24];

    // code for the next residue and for residue one
    // Adding half of the 2^26 divisor rounds the code to nearest, so a full-scale gain can reach
    // 1024, which sets bit 10 and is clamped.
    logic [24:0] residue_next;
    logic [36:0] product_next;
    logic [10:0] code_next_wide;
    logic [10:0] code_reset_wide;

    assign residue_next    = ResidueOne - acc_next;
    assign product_next    = residue_next * gain + (37'd1 << 25);
    assign code_next_wide  = product_next[36:26];
    assign code_reset_wide = 11'(({1'b0, gain} + 13'd2) >> 2);

    // falling-edge registers
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc       <= '0;
            carry     <= 1'b0;
            started   <= 1'b0;
            code_held <= '0;
            sat_held  <= 1'b0;
        end else begin
            acc       <= acc_next;
            carry     <= carry_next;
            started   <= 1'b1;
            code_held <= code_next_wide[10] ? 10'd1023 : code_next_wide[9:0];
            sat_held  <= code_next_wide[10];
        end
    end

    // outputs
    // Until the first falling edge the code is taken from the gain directly, because a reset
    // value that depends on an input would need an asynchronous load in every code flop.
    assign mod  = n_int + {5'd0, carry};
    assign code = started ? code_held
                : code_reset_wide[10] ? 10'd1023 : code_reset_wide[9:0];
    assign sat  = started ? sat_held : code_reset_wide[10];

endmodule
