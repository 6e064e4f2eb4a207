// Fractional accumulator of pll_ctrl: DTC code, divider modulus and the residues for dtc_cal
//
// The accumulator runs three edges ahead of the code it serves, so that the residue, the two halves
// of its product with the gain and their sum each get an edge of their own and every output is a
// register. The modulus carries
// the accumulator's carry one edge ahead of the code, because the divider takes it as the count
// starts, and a requested step adds or removes one oscillator period in a single count.
`timescale 1ns / 1ps

module code_path #(
    parameter int ResetGain = 3304,
    parameter int ResetModulus = 30
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  n_int,
    input  logic [23:0] frac,
    input  logic [11:0] gain,
    input  logic        en,
    input  logic        step_enable,
    input  logic        step_request,
    input  logic        step_down,
    output logic        step_taken,
    output logic [9:0]  code,
    output logic [5:0]  mod,
    output logic signed [1:0] mod_step,
    output logic        sat,
    output logic [23:0] phase,
    output logic [24:0] residue_now,
    output logic [24:0] residue_before
);

    localparam logic [24:0] ResidueOne = 25'd1 << 24;
    localparam logic [10:0] ResetCode = 11'((ResetGain + 2) / 4);

    // accumulator three edges ahead of the code
    logic [23:0] acc_lead;
    logic [1:0][23:0] acc_delayed;
    logic        carry_lead;
    logic        carry_next_edge;
    logic [24:0] residue_lead;
    logic [24:0] residue_delayed;
    logic [24:0] sum;
    logic [23:0] acc_next;

    assign sum      = {1'b0, acc_lead} + {1'b0, frac};
    assign acc_next = en ? sum[23:0] : 24'd0;

    // product in two halves of the gain, their sum, then rounding and clamp, an edge each
    // The gain is taken from a register of its own, so a change reaches the code one edge later.
    logic [11:0] gain_held;
    logic [30:0] product_low;
    logic [30:0] product_high;
    logic [36:0] product;
    logic [10:0] code_wide;

    assign code_wide = 11'((product + (37'd1 << 25)) >> 26);

    // modulus with a single-count step
    logic [5:0] mod_base;
    logic       step_pending;
    logic       step_pending_down;
    logic       step_allowed;

    assign mod_base     = n_int + {5'd0, carry_next_edge};
    assign step_allowed = step_pending_down ? mod_base > 6'd29 : mod_base < 6'd32;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_lead          <= '0;
            acc_delayed       <= '0;
            phase             <= '0;
            carry_lead        <= 1'b0;
            carry_next_edge   <= 1'b0;
            residue_lead      <= ResidueOne;
            residue_delayed   <= ResidueOne;
            residue_now       <= ResidueOne;
            residue_before    <= ResidueOne;
            gain_held         <= 12'(ResetGain);
            product_low       <= 31'(ResetGain % 64) << 24;
            product_high      <= 31'(ResetGain / 64) << 24;
            product           <= 37'(ResetGain) << 24;
            code              <= ResetCode[9:0];
            sat               <= ResetCode[10];
            mod               <= 6'(ResetModulus);
            mod_step          <= '0;
            step_pending      <= 1'b0;
            step_pending_down <= 1'b0;
            step_taken        <= 1'b0;
        end else begin
            acc_lead        <= acc_next;
            carry_lead      <= en & sum[24];
            carry_next_edge <= carry_lead;
            residue_lead    <= ResidueOne - {1'b0, acc_next};
            acc_delayed[0]  <= acc_lead;
            acc_delayed[1]  <= acc_delayed[0];
            phase           <= acc_delayed[1];
            residue_delayed <= residue_lead;
            residue_now     <= residue_delayed;
            residue_before  <= residue_now;
            gain_held       <= gain;
            product_low     <= residue_lead * gain_held[5:0];
            product_high    <= residue_lead * gain_held[11:6];
            product         <= {product_high, 6'd0} + 37'(product_low);
            code            <= code_wide[10] ? 10'd1023 : code_wide[9:0];
            sat             <= code_wide[10];

            step_taken <= 1'b0;
            mod        <= mod_base;
            mod_step   <= '0;
            if (!step_enable) begin
                step_pending <= 1'b0;
            end else if (step_request) begin
                step_pending      <= 1'b1;
                step_pending_down <= step_down;
            end else if (step_pending && step_allowed) begin
                step_pending <= 1'b0;
                step_taken   <= 1'b1;
                mod          <= step_pending_down ? mod_base - 6'd1 : mod_base + 6'd1;
                mod_step     <= step_pending_down ? -2'sd1 : 2'sd1;
            end
        end
    end

endmodule
