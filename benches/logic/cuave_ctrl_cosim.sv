`timescale 1ps / 1ps

// d_cosim wrapper that starts the control logic in tracking from preset codes.
// inputs:  {div, bb, rst_n, clk_ref}, bit 3 first on the d_cosim line
// outputs: {lock, ratio[2:0], rail_step[1:0], dac[6:0], prop[2:0], fine[7:0], coarse[4:0], en},
//          bit 29 first
// After rst_n rises the wrapper writes KI_UNIT, the preset codes, N and the
// preset-start command over the register port, one a reference cycle. Until
// the preset has taken effect it drives the preset codes itself (en high), so
// the analog blocks see them from time zero and never the start-up codes.
module cuave_ctrl_cosim #(
    parameter int N = 14,
    parameter int BAND = 11,
    parameter int UNITS = 4,
    parameter int ACCUMULATOR = 20'hbb000,
    parameter int DAC = 55,
    parameter int KI_UNIT = 20
) (
    input  logic [3:0]  inputs,
    output logic [29:0] outputs
);

    localparam int WRITES = 5;

    logic clk_ref;
    logic rst_n;
    logic bb;
    logic div;

    assign {div, bb, rst_n, clk_ref} = inputs;

    // register writes after reset
    logic [2:0]  write_index;
    logic        handover;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;

    always_comb begin
        we = write_index < 3'(WRITES);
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

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            write_index <= 3'd0;
            handover <= 1'b0;
        end else begin
            if (write_index < 3'(WRITES))
                write_index <= write_index + 3'd1;
            if (write_index == 3'(WRITES))
                handover <= 1'b1;
        end
    end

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
        .clk_ref(clk_ref),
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

    logic [29:0] core;
    logic [29:0] preset;

    assign core   = {lock, ratio, rail_step, dac, prop, fine, coarse, en};
    assign preset = {1'b0, 3'(N - 8), 2'b01, 7'(DAC), 3'(UNITS), 8'(ACCUMULATOR >> 12), 5'(BAND), 1'b1};

    // handover is unknown only before the deck first pulls rst_n low
    assign outputs = handover === 1'b1 ? core : preset;

    // the bench reads this line as proof that the logic was loaded
    initial
        $display("cuave_ctrl_cosim loaded: N %0d band %0d units %0d accumulator %05h dac %0d ki_unit %0d",
                 N, BAND, UNITS, 20'(ACCUMULATOR), DAC, KI_UNIT);

endmodule
