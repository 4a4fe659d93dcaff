`timescale 1ps / 1ps

module cosim_tb;

    localparam int HALF = 10416;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        bb = 1'b0;
    logic        div = 1'b0;
    wire  [29:0] outputs;

    cuave_ctrl_cosim #(
        .N(13), .BAND(9), .UNITS(5), .ACCUMULATOR(20'h6a800), .DAC(71), .KI_UNIT(18)
    ) dut (
        .inputs({div, bb, rst_n, clk_ref}),
        .outputs(outputs)
    );

    always #HALF clk_ref = ~clk_ref;

    int failures = 0;
    int checks = 0;

    task automatic expect_preset(string when);
        checks++;
        if (outputs[0] !== 1'b1 || outputs[5:1] !== 5'd9 || outputs[16:14] !== 3'd5
            || outputs[23:17] !== 7'd71 || outputs[25:24] !== 2'b01 || outputs[28:26] !== 3'd5
            || outputs[13:6] < 8'h6a || outputs[13:6] > 8'h6b) begin
            failures++;
            $display("%s: outputs %b", when, outputs);
        end
    endtask

    initial begin
        #100;
        rst_n = 1'b0;
        #200;
        expect_preset("in reset");
        #(3 * HALF);
        @(negedge clk_ref);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 40; cycle++) begin
            @(posedge clk_ref);
            #1000;
            expect_preset($sformatf("cycle %0d", cycle));
            bb = cycle % 2;
            div = 1'b1;
            #300;
            div = 1'b0;
        end
        checks++;
        if (dut.handover !== 1'b1 || dut.control.mode !== 3'd4 || dut.control.n !== 4'd13) begin
            failures++;
            $display("no handover: mode %0d n %0d", dut.control.mode, dut.control.n);
        end
        $display("cosim_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
