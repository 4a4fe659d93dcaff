`timescale 1ps / 1fs

module dco_divider_tb;

    logic       en = 1'b0;
    logic [7:0] fine = 8'd100;
    logic       pb = 1'b0;
    logic       div;
    logic       plain_div;

    dco_divider #(.N(14), .BAND(11), .UNITS(4), .PB_RISE(0.25)) dut (
        .en(en), .coarse(5'd11), .fine(fine), .prop(3'd4), .pb(pb), .div(div)
    );

    dco_divider #(.N(14), .BAND(11), .UNITS(4)) plain (
        .en(en), .coarse(5'd11), .fine(fine), .prop(3'd4), .pb(pb), .div(plain_div)
    );

    real last = 0.0;
    real rose = 0.0;
    logic changed = 1'b1;
    int rises = 0;

    always @(posedge div) begin
        if (!changed)
            $display("div pb %0d fine %0d period %0.4f ps", pb, fine, $realtime - last);
        changed = 1'b0;
        last = $realtime;
        rose = $realtime;
        rises++;
    end

    always @(negedge div)
        if (rises == 2)
            $display("high cycles %0d", $rtoi(($realtime - rose) / (dut.half * 2.0) + 0.5));

    real plain_rise;

    always @(posedge plain_div)
        plain_rise = $realtime;

    task automatic after_rises(input int count);
        repeat (count) @(posedge div);
        #100;
    endtask

    initial begin
        #2000000;
        $display("dco_divider_tb stopped without div edges");
        $finish;
    end

    initial begin
        #1000 en = 1'b1;
        after_rises(4);
        pb = 1'b1;
        changed = 1'b1;
        after_rises(4);
        $display("kick shift %0.4f ps", last - plain_rise);
        pb = 1'b0;
        fine = 8'd200;
        changed = 1'b1;
        after_rises(4);
        $finish;
    end

endmodule
