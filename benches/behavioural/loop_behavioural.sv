`timescale 1ps / 1fs

// d_cosim top of the settling run: the control logic started in tracking and
// the behavioural DCO and divider that it drives. Inputs are {div, bb,
// clk_ref}, bit 2 first, and outputs the complement of div, which drives a copy
// of the output driver of mmd, above the 30 bits of cuave_ctrl_start, bit 30
// first.
module loop_behavioural #(
    parameter int N = 14,
    parameter int BAND = 11,
    parameter int UNITS = 4,
    parameter int ACCUMULATOR = 20'hbb000,
    parameter int DAC = 64,
    parameter int KI_UNIT = 20,
    parameter real FINE_LSB_UP = 0.0,
    parameter real FINE_LSB_DOWN = 0.0,
    parameter real FINE_ALL_UP = 0.0,
    parameter real FINE_ALL_DOWN = 0.0,
    parameter real PB_RISE = 0.0,
    parameter real PB_FALL = 0.0
) (
    input  logic [2:0]  inputs,
    output logic [30:0] outputs
);

    logic [29:0] codes;
    logic        div;

    cuave_ctrl_start #(
        .N(N), .BAND(BAND), .UNITS(UNITS), .ACCUMULATOR(ACCUMULATOR), .DAC(DAC), .KI_UNIT(KI_UNIT)
    ) control (
        .inputs(inputs),
        .outputs(codes)
    );

    // pb is the detector's bit itself, as on the chip
    dco_divider #(
        .N(N), .BAND(BAND), .UNITS(UNITS),
        .FINE_LSB_UP(FINE_LSB_UP), .FINE_LSB_DOWN(FINE_LSB_DOWN),
        .FINE_ALL_UP(FINE_ALL_UP), .FINE_ALL_DOWN(FINE_ALL_DOWN),
        .PB_RISE(PB_RISE), .PB_FALL(PB_FALL)
    ) oscillator (
        .en(codes[0]),
        .coarse(codes[5:1]),
        .fine(codes[13:6]),
        .prop(codes[16:14]),
        .pb(inputs[1]),
        .div(div)
    );

    assign outputs = {~div, codes};

endmodule
