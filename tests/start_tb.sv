`timescale 1ps / 1fs

module start_tb;

    localparam real PERIOD = 20833.333;

    logic        clk_ref = 1'b0;
    logic        bb = 1'b1;
    logic        div = 1'b0;
    wire  [29:0] outputs;

    cuave_ctrl_start #(
        .N(14), .BAND(11), .UNITS(4), .ACCUMULATOR(20'h77580), .DAC(64), .KI_UNIT(20)
    ) dut (
        .inputs({div, bb, clk_ref}),
        .outputs(outputs)
    );

    always @(negedge dut.starting) begin
        #1;
        $display("handover mode %0d fine %0d en %b at %0d ps", dut.control.mode, outputs[13:6], outputs[0],
                 $rtoi($realtime) - 1);
    end

    initial begin
        #20000;
        for (int cycle = 0; cycle < 40; cycle++) begin
            clk_ref = 1'b1;
            #2000 div = 1'b1;
            #3000 div = 1'b0;
            #(PERIOD / 2 - 5000) clk_ref = 1'b0;
            #(PERIOD / 2);
            if (cycle >= 20)
                $display("cycle %0d fine %0d", cycle, outputs[13:6]);
        end
        $finish;
    end

endmodule
