`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF = 10416;
    localparam int CYCLES = 400;

    logic        clk_ref = 1'b0;
    logic        por_n = 1'bx;
    logic        rst_n = 1'bx;
    logic        bb = 1'bx;
    logic        div = 1'bx;
    logic [3:0]  addr = 4'bx;
    logic [15:0] wdata = 16'bx;
    logic        we = 1'bx;
    wire  [15:0] rdata;
    wire         en;
    wire  [4:0]  coarse;
    wire  [7:0]  fine;
    wire  [2:0]  prop;
    wire  [6:0]  dac;
    wire  [1:0]  rail_step;
    wire  [2:0]  ratio;
    wire         lock;

    cuave_ctrl dut (.*);

    always #HALF clk_ref = ~clk_ref;

    // each output is tested alone, because icarus misreads $isunknown on a concatenation
    int unknown [9];
    string names [9] = '{"rdata", "en", "coarse", "fine", "prop", "dac", "rail_step", "ratio", "lock"};

    task automatic sample();
        if ($isunknown(rdata)) unknown[0]++;
        if ($isunknown(en)) unknown[1]++;
        if ($isunknown(coarse)) unknown[2]++;
        if ($isunknown(fine)) unknown[3]++;
        if ($isunknown(prop)) unknown[4]++;
        if ($isunknown(dac)) unknown[5]++;
        if ($isunknown(rail_step)) unknown[6]++;
        if ($isunknown(ratio)) unknown[7]++;
        if ($isunknown(lock)) unknown[8]++;
    endtask

    int seed = 11;
    int ports;

    // both clock edges sampled, eight cycles
    task automatic held_in_reset();
        repeat (8) begin
            @(negedge clk_ref);
            sample();
            @(posedge clk_ref);
            #1;
            sample();
        end
    endtask

    // random bb, every register read in turn
    task automatic running();
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk_ref);
            sample();
            bb = $unsigned($random(seed)) % 2;
            addr = cycle % 16;
            @(posedge clk_ref);
            #1;
            sample();
        end
    endtask

    // divider edges at random times while the ring runs
    initial begin
        @(posedge rst_n);
        div = 1'b0;
        forever begin
            #(2000 + $unsigned($random(seed)) % 20000);
            div = en;
            #300;
            div = 1'b0;
        end
    end

    initial begin
        #(3 * HALF);
        por_n = 1'b0;
        rst_n = 1'b0;
        #1;

        // in reset, with every input unknown or moving
        held_in_reset();

        // released, with known inputs and every register read in turn
        @(negedge clk_ref);
        bb = 1'b0;
        we = 1'b0;
        wdata = 16'h0;
        addr = 4'h0;
        por_n = 1'b1;
        rst_n = 1'b1;
        running();

        // rst_n alone, with the bus and bb unknown, then a trim written under it
        @(negedge clk_ref);
        rst_n = 1'b0;
        bb = 1'bx;
        we = 1'bx;
        addr = 4'bx;
        wdata = 16'bx;
        #1;
        held_in_reset();
        @(negedge clk_ref);
        we = 1'b1;
        addr = 4'h4;
        wdata = 16'd57;
        @(negedge clk_ref);
        sample();
        we = 1'b0;
        addr = 4'h0;
        wdata = 16'h0;
        bb = 1'b0;
        rst_n = 1'b1;
        running();

        ports = 0;
        foreach (unknown[index]) begin
            if (unknown[index] > 0) begin
                ports++;
                $display("unknown %s in %0d samples", names[index], unknown[index]);
            end
        end
        $display("reset_unknowns = %0d", ports);
        $finish;
    end

endmodule
