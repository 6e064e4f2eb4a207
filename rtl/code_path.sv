// Fractional accumulator of pll_ctrl: DTC code, divider modulus and the residues for dtc_cal
//
// The accumulator runs two edges ahead of the code it serves, so that the residue and its product
// with the gain each get an edge of their own and every output is a register. The modulus carries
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

    // accumulator two edges ahead of the code
    logic [23:0] acc_lead;
    logic [23:0] acc_next_edge;
    logic        carry_lead;
    logic [24:0] residue_lead;
    logic [24:0] sum;
    logic [23:0] acc_next;

    assign sum      = {1'b0, acc_lead} + {1'b0, frac};
    assign acc_next = en ? sum[23:0] : 24'd0;

    // product one edge ahead, then rounding and clamp
    logic [36:0] product;
    logic [10:0] code_wide;

    assign code_wide = 11'((product + (37'd1 << 25)) >> 26);

    // modulus with a single-count step
    logic [5:0] mod_base;
    logic       step_pending;
    logic       step_pending_down;
    logic       step_allowed;

    assign mod_base     = n_int + {5'd0, carry_lead};
    assign step_allowed = step_pending_down ? mod_base > 6'd29 : mod_base < 6'd32;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_lead          <= '0;
            acc_next_edge     <= '0;
            phase             <= '0;
            carry_lead        <= 1'b0;
            residue_lead      <= ResidueOne;
            residue_now       <= ResidueOne;
            residue_before    <= ResidueOne;
            product           <= 37'(ResetGain) << 24;
            code              <= ResetCode[9:0];
            sat               <= ResetCode[10];
            mod               <= 6'(ResetModulus);
            mod_step          <= '0;
            step_pending      <= 1'b0;
            step_pending_down <= 1'b0;
            step_taken        <= 1'b0;
        end else begin
            acc_lead       <= acc_next;
            carry_lead     <= en & sum[24];
            residue_lead   <= ResidueOne - {1'b0, acc_next};
            acc_next_edge  <= acc_lead;
            phase          <= acc_next_edge;
            residue_now    <= residue_lead;
            residue_before <= residue_now;
            product        <= residue_lead * gain;
            code           <= code_wide[10] ? 10'd1023 : code_wide[9:0];
            sat            <= code_wide[10];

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
