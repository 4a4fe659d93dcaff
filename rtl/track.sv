module track (
    input  logic [19:0] accumulator,
    input  logic [4:0]  band,
    input  logic [19:0] step_up,
    input  logic [19:0] step_down,
    input  logic        settling,
    output logic        move_up,
    output logic        move_down,
    output logic [19:0] shifted
);

    localparam logic [19:0] TOP = 20'hfffff;
    localparam int OUTER = 32;
    localparam int OUTER_WIDE = 16;
    localparam logic [19:0] WIDE_STEP = 20'(160) << 12;

    logic [7:0]  code;
    logic [7:0]  low_edge;
    logic [8:0]  high_edge;
    logic [20:0] raised;
    logic [20:0] lowered;

    assign code    = accumulator[19:12];
    assign raised  = {1'b0, accumulator} + {1'b0, step_down};
    assign lowered = {1'b0, accumulator} - {1'b0, step_up};

    // a band step too large for the outer eighth to leave hysteresis moves at
    // the outer sixteenth instead
    assign low_edge  = step_down > WIDE_STEP ? 8'(OUTER_WIDE) : 8'(OUTER);
    assign high_edge = step_up > WIDE_STEP ? 9'(256 - OUTER_WIDE) : 9'(256 - OUTER);

    assign move_down = !settling && code < low_edge && band != 5'd0;
    assign move_up   = !settling && !move_down && 9'(code) >= high_edge && band != 5'd31;

    // the shift keeps the fraction, so the DCO lands where it left
    assign shifted = move_down ? (raised[20] ? TOP : raised[19:0])
                   : move_up ? (lowered[20] ? 20'd0 : lowered[19:0])
                   : accumulator;

endmodule
