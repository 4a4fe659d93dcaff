`timescale 1ns / 1ps

module dlf_tb;

    localparam real PERIOD = 20.833;
    localparam int TOP = 20'hfffff;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bb = 1'b0;
    logic        load = 1'b0;
    logic [19:0] preset = 20'h0;
    logic [15:0] ki = 16'h0;
    logic [7:0]  kp = 8'h0;
    wire  [7:0]  fine;
    wire  [19:0] accumulator;

    dlf dut (
        .clk(clk),
        .rst_n(rst_n),
        .bb(bb),
        .load(load),
        .preset(preset),
        .ki(ki),
        .kp(kp),
        .fine(fine),
        .accumulator(accumulator)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model, integer arithmetic
    int model_acc = 20'h80000;
    int model_residue = 0;
    int model_fine = 8'h80;

    function automatic int clamp(int value, int low, int high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic void model_edge(logic decision, logic hold);
        int total;
        int code;
        if (hold) begin
            model_acc = preset;
            model_residue = 0;
            model_fine = preset >> 12;
        end else begin
            total = model_residue + (model_acc & 12'hfff);
            code = (model_acc >> 12) + (total >= 4096) + (decision ? -int'(kp) : int'(kp));
            model_fine = clamp(code, 0, 255);
            model_residue = total % 4096;
            model_acc = clamp(model_acc + (decision ? -int'(ki) : int'(ki)), 0, TOP);
        end
    endfunction

    // bookkeeping
    int    seed = 7;
    int    checks = 0;
    int    failures = 0;
    int    case_checks;
    int    case_failures;
    string case_name;

    task automatic check(logic condition, string what);
        checks++;
        case_checks++;
        if (!condition) begin
            failures++;
            case_failures++;
            if (case_failures <= 5)
                $display("mismatch in %s at %0t: %s (fine %0d, accumulator %05h, model %0d %05h)",
                         case_name, $time, what, fine, accumulator, model_fine, 20'(model_acc));
        end
    endtask

    // icarus misreads $isunknown on a concatenation, so each output is tested alone
    function automatic logic known();
        return !$isunknown(fine) && !$isunknown(accumulator);
    endfunction

    task automatic match();
        check(known(), "unknown output");
        check(fine == model_fine && accumulator == model_acc, "model");
    endtask

    task automatic begin_case(string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        $display("case %s %s checks %0d failures %0d", case_name,
                 case_failures == 0 && case_checks > 0 ? "pass" : "fail",
                 case_checks, case_failures);
    endtask

    // one reference cycle, inputs changed away from the sampling edge
    task automatic cycle(logic decision, logic hold = 1'b0);
        @(negedge clk);
        bb = decision;
        load = hold;
        @(posedge clk);
        model_edge(decision, hold);
        #1;
        match();
    endtask

    task automatic start(logic [19:0] value);
        preset = value;
        cycle(1'b0, 1'b1);
    endtask

    function automatic logic coin();
        return $unsigned($random(seed)) % 2;
    endfunction

    int sum;
    int previous;
    int expected;
    int presets[5] = '{20'h7b5a3, 20'h40001, 20'h20fff, 20'hfe800, 20'h00800};

    initial begin
        // reset, before and during clock edges
        begin_case("reset");
        #1;
        rst_n = 1'b0;
        #1;
        check(known(), "unknown output in reset");
        check(fine == 8'h80 && accumulator == 20'h80000, "reset value");
        repeat (3) begin
            @(negedge clk);
            bb = coin();
            load = 1'b1;
            preset = 20'h12345;
            @(posedge clk);
            #1;
            check(fine == 8'h80 && accumulator == 20'h80000, "reset held against load");
        end
        @(negedge clk);
        rst_n = 1'b1;
        load = 1'b0;
        end_case();

        // load and preset
        begin_case("load");
        ki = 16'd300;
        kp = 8'd2;
        start(20'ha35c7);
        check(fine == 8'ha3 && accumulator == 20'ha35c7, "preset taken");
        repeat (4) cycle(coin(), 1'b1);
        check(accumulator == 20'ha35c7, "preset held while load is high");
        repeat (20) cycle(coin());
        start(20'h01234);
        check(fine == 8'h01 && accumulator == 20'h01234, "second preset taken");
        end_case();

        // bb high counts down, bb low counts up
        begin_case("sign");
        ki = 16'd4096;
        kp = 8'd0;
        start(20'h80000);
        previous = fine;
        repeat (16) begin
            cycle(1'b1);
            check(fine <= previous, "fine rose with bb high");
            previous = fine;
        end
        check(accumulator == 20'h70000 && fine == 8'h71, "sixteen steps down");
        cycle(1'b0);
        check(accumulator == 20'h71000 && fine == 8'h70, "fine trails the accumulator by a cycle");
        previous = fine;
        repeat (15) begin
            cycle(1'b0);
            check(fine >= previous, "fine fell with bb low");
            previous = fine;
        end
        check(accumulator == 20'h80000, "sixteen steps up");
        ki = 16'd0;
        kp = 8'd3;
        cycle(1'b1);
        check(fine == 8'd125, "proportional term with bb high");
        cycle(1'b0);
        check(fine == 8'd131, "proportional term with bb low");
        end_case();

        // accumulator pinned at the top
        begin_case("top");
        kp = 8'd0;
        ki = 16'd7;
        start(20'hffff0);
        repeat (8) cycle(1'b0);
        check(accumulator == TOP, "small steps stop at the top");
        ki = 16'hffff;
        repeat (64) begin
            cycle(1'b0);
            check(accumulator == TOP && fine == 8'd255, "pinned at the top");
        end
        kp = 8'd200;
        repeat (64) begin
            cycle(1'b0);
            check(accumulator == TOP && fine == 8'd255, "pinned at the top with kp");
        end
        ki = 16'd0;
        repeat (256) begin
            cycle(coin());
            if (bb)
                check(fine == 8'd55 || fine == 8'd56, "top with kp and bb high");
            else
                check(fine == 8'd255, "top with kp and bb low");
        end
        kp = 8'd255;
        cycle(1'b1);
        cycle(1'b0);
        check(fine == 8'd255, "largest kp at the top");
        end_case();

        // accumulator pinned at the bottom
        begin_case("bottom");
        kp = 8'd0;
        ki = 16'd5;
        start(20'h00003);
        repeat (4) cycle(1'b1);
        check(accumulator == 0, "small steps stop at the bottom");
        ki = 16'hffff;
        start(20'h000ff);
        repeat (64) begin
            cycle(1'b1);
            check(accumulator == 0 && fine == 8'd0, "pinned at the bottom");
        end
        kp = 8'd200;
        repeat (64) begin
            cycle(1'b1);
            check(accumulator == 0 && fine == 8'd0, "pinned at the bottom with kp");
        end
        ki = 16'd0;
        repeat (256) begin
            cycle(coin());
            check(fine == (bb ? 8'd0 : 8'd200), "bottom with kp");
        end
        kp = 8'd255;
        cycle(1'b0);
        cycle(1'b1);
        check(fine == 8'd0, "largest kp at the bottom");
        end_case();

        // modulator mean over one full period of the fraction
        begin_case("mean");
        ki = 16'd0;
        kp = 8'd0;
        foreach (presets[index]) begin
            start(presets[index]);
            sum = 0;
            repeat (4096) begin
                cycle(coin());
                sum += fine;
            end
            expected = presets[index] >> 12;
            expected = expected * 4096 + (presets[index] & 12'hfff);
            check(sum >= expected - 1 && sum <= expected + 1,
                  $sformatf("mean of %05h is %0d/4096", presets[index], sum));
        end
        end_case();

        // random decisions, gains and presets against the model
        begin_case("random");
        repeat (40) begin
            case ($unsigned($random(seed)) % 4)
                0: ki = $unsigned($random(seed)) % 64;
                1: ki = $unsigned($random(seed)) % 4096;
                2: ki = $unsigned($random(seed)) % 65536;
                default: ki = 16'hffff;
            endcase
            kp = $unsigned($random(seed)) % 3 == 0 ? $unsigned($random(seed)) % 256 : 0;
            start($unsigned($random(seed)) % (TOP + 1));
            repeat (500) cycle(coin(), $unsigned($random(seed)) % 200 == 0);
        end
        end_case();

        $display("dlf_tb checks %0d failures %0d", checks, failures);
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

    initial begin
        #(PERIOD * 100000);
        $display("dlf_tb timed out");
        $display("FAIL");
        $finish;
    end

endmodule
