// Clock for pll_ctrl_cosim, printing the code, modulus and gain after each falling edge
`timescale 1ns / 1ps

module pll_ctrl_cosim_tb;

    logic        clk = 1'b0;
    logic [29:0] drive;
    logic [11:0] status;

    pll_ctrl_cosim wrapper (
        .control ({clk, 6'b000000}),
        .drive   (drive),
        .status  (status)
    );

    initial begin
        #2;
        repeat (24) begin
            clk = 1'b1;
            #3.2 clk = 1'b0;
            #0.5 $display("edge code %0d mod %0d gain %0d lock %0d", wrapper.code, wrapper.mod,
                          wrapper.dut.gain, wrapper.lock);
            #2.7;
        end
        $finish;
    end

endmodule
