`timescale 1ps / 1fs

// Starts cuave_ctrl in tracking from preset codes before the reference runs,
// for the loop decks. Inputs are {div, bb, clk_ref}, bit 2 first on the d_cosim
// line, and outputs {lock, ratio[2:0], rail_step[1:0], dac[6:0], prop[2:0],
// fine[7:0], coarse[4:0], en}, bit 29 first, as in cuave_ctrl_cosim.
module cuave_ctrl_start #(
    parameter int N = 14,
    parameter int BAND = 11,
    parameter int UNITS = 4,
    parameter int ACCUMULATOR = 20'hbb000,
    parameter int DAC = 64,
    parameter int KI_UNIT = 20,
    parameter int START_HALF = 100
) (
    input  logic [2:0]  inputs,
    output logic [29:0] outputs
);

    // KI_UNIT, PRESET_CODES, PRESET_FINE, RATIO, then the preset command
    localparam int WRITES = 5;
    // the ratio write restarts the search, and the preset command overrides
    // it on the edge after the last write
    localparam int START_EDGES = WRITES + 1;

    logic clk_ref;
    logic bb;
    logic div;

    assign {div, bb, clk_ref} = inputs;

    // start-up clock
    // The register writes and the preset command run on a local clock before the
    // first reference edge, so that the loop is tracking from the first edge. The
    // clock stops on the edge that enters tracking, which leaves the slip blanking
    // of lock_det for the first reference cycles.
    logic rst_n;
    logic start_clock = 1'b0;
    logic starting = 1'b1;
    logic [2:0] write_index = 3'd0;

    // A declaration's initial value gives no edge, so the reset is driven from
    // unknown to low here, and every flop sees it.
    initial begin
        rst_n = 1'b0;
        #(START_HALF) rst_n = 1'b1;
        repeat (START_EDGES) begin
            #(START_HALF) start_clock = 1'b1;
            #(START_HALF) start_clock = 1'b0;
        end
        if (clk_ref !== 1'b0)
            $display("cuave_ctrl_start error: clk_ref is not low at the handover");
        starting = 1'b0;
    end

    always @(posedge start_clock)
        write_index <= write_index + 3'd1;

    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;

    always_comb begin
        we = starting && write_index < 3'(WRITES);
        addr = 4'hf;
        wdata = 16'd0;
        case (write_index)
            3'd0: begin addr = 4'h3; wdata = 16'(KI_UNIT); end
            3'd1: begin addr = 4'h9; wdata = {1'b0, 7'(DAC), 3'(UNITS), 5'(BAND)}; end
            3'd2: begin addr = 4'ha; wdata = 16'(ACCUMULATOR >> 4); end
            3'd3: begin addr = 4'h0; wdata = 16'(N); end
            3'd4: begin addr = 4'h1; wdata = 16'h0004; end
            default: ;
        endcase
    end

    logic clock;

    assign clock = starting ? start_clock : clk_ref;

    logic        en;
    logic [4:0]  coarse;
    logic [7:0]  fine;
    logic [2:0]  prop;
    logic [6:0]  dac;
    logic [1:0]  rail_step;
    logic [2:0]  ratio;
    logic        lock;
    logic [15:0] rdata;

    cuave_ctrl control (
        .clk_ref(clock),
        .por_n(rst_n),
        .rst_n(rst_n),
        .bb(bb),
        .div(div),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .en(en),
        .coarse(coarse),
        .fine(fine),
        .prop(prop),
        .dac(dac),
        .rail_step(rail_step),
        .ratio(ratio),
        .lock(lock)
    );

    // the ring is held until the preset codes stand
    logic [29:0] core;
    logic [29:0] held;

    assign core = {lock, ratio, rail_step, dac, prop, fine, coarse, en};
    assign held = {1'b0, 3'(N - 8), 2'b01, 7'(DAC), 3'(UNITS), 8'(ACCUMULATOR >> 12), 5'(BAND), 1'b0};
    assign outputs = starting ? held : core;

    always @(negedge starting)
        if (control.mode !== 3'd4 || coarse !== 5'(BAND) || prop !== 3'(UNITS) || dac !== 7'(DAC)
            || ratio !== 3'(N - 8) || rail_step !== 2'b01 || en !== 1'b1)
            $display("cuave_ctrl_start error: not tracking at the preset after the start (mode %0d)",
                     control.mode);

    // the loop decks hold these codes with sources, so any move leaves them
    always @(coarse or prop or dac or rail_step or ratio)
        if (!starting && {coarse, prop, dac, rail_step, ratio} !== {5'(BAND), 3'(UNITS), 7'(DAC), 2'b01, 3'(N - 8)})
            $display("cuave_ctrl_start error: the logic left the preset codes at %0t", $realtime);

    // the bench reads this line as proof that the logic was loaded
    initial
        $display("cuave_ctrl_start loaded: N %0d band %0d units %0d accumulator %05h dac %0d ki_unit %0d",
                 N, BAND, UNITS, 20'(ACCUMULATOR), DAC, KI_UNIT);

endmodule
