// Reset test of pll_ctrl: unknown output bits while reset is held and just after its release
`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        div_clk = 1'b0;
    logic [15:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        bias_en;
    logic [4:0]  band;
    logic [9:0]  code;
    logic [5:0]  mod;
    logic        div_rst;
    logic        cp_en;
    logic        cp_preset;
    logic        wsel;
    logic        vt_mode;
    logic        gm_en;
    logic [1:0]  gm_trim;
    logic [5:0]  slicer_trim;
    logic        lock;

    // every input driven, the APB idle at address 0
    pll_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .psel        (1'b0),
        .penable     (1'b0),
        .pwrite      (1'b0),
        .paddr       (6'd0),
        .pwdata      (16'd0),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .div_clk     (div_clk),
        .early       (1'b0),
        .late        (1'b0),
        .sign        (1'b0),
        .vt_low      (1'b0),
        .vt_high     (1'b0),
        .bias_en     (bias_en),
        .band        (band),
        .code        (code),
        .mod         (mod),
        .div_rst     (div_rst),
        .cp_en       (cp_en),
        .cp_preset   (cp_preset),
        .wsel        (wsel),
        .vt_mode     (vt_mode),
        .gm_en       (gm_en),
        .gm_trim     (gm_trim),
        .slicer_trim (slicer_trim),
        .lock        (lock)
    );

    always #3.2 clk = ~clk;
    always #3.1 div_clk = ~div_clk;

    logic [54:0] outputs;
    assign outputs = {prdata, pready, pslverr, bias_en, band, code, mod, div_rst, cp_en, cp_preset, wsel,
                      vt_mode, gm_en, gm_trim, slicer_trim, lock};

    function automatic integer unknown_bits(input logic [54:0] value);
        integer count = 0;
        for (int i = 0; i < 55; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
        return count;
    endfunction

    // The synchroniser has two stages, so samples start at the third falling edge in reset.
    integer held_edges = 8;
    integer released_edges = 8;
    integer total = 0;
    integer unknown;

    initial begin
        for (int k = 1; k <= held_edges; k++) begin
            @(negedge clk);
            #0.1 if (k >= 3) begin
                unknown = unknown_bits(outputs);
                total += unknown;
                $display("held %0d unknown %0d outputs %b", k, unknown, outputs);
            end
        end
        @(posedge clk);
        #1 rst_n = 1'b1;
        for (int k = 1; k <= released_edges; k++) begin
            @(negedge clk);
            #0.1 unknown = unknown_bits(outputs);
            total += unknown;
            $display("released %0d unknown %0d outputs %b", k, unknown, outputs);
        end
        $display("samples %0d", held_edges - 2 + released_edges);
        $display("reset_unknowns %0d", total);
        $finish;
    end

endmodule
