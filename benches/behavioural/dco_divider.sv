`timescale 1ps / 1fs

// Behavioural DCO and divider of one band for the settling run. The DCO period
// comes from a table of the band's measured periods, and div rises on every
// Nth rising edge of the ring and stays high for two ring cycles, as the
// output flop of mmd drives it.
module dco_divider #(
    parameter int N = 14,
    parameter int BAND = 11,
    parameter int UNITS = 4,
    // edge shifts in ps, positive delays the clock
    parameter real FINE_LSB_UP = 0.0,
    parameter real FINE_LSB_DOWN = 0.0,
    parameter real FINE_ALL_UP = 0.0,
    parameter real FINE_ALL_DOWN = 0.0,
    parameter real PB_RISE = 0.0,
    parameter real PB_FALL = 0.0
) (
    input  logic       en,
    input  logic [4:0] coarse,
    input  logic [7:0] fine,
    input  logic [2:0] prop,
    input  logic       pb,
    output logic       div
);

    // periods in attoseconds, pb low at 0 to 255 and pb high at 256 to 511
    logic [63:0] periods [0:511];

    // the ring never starts on a missing or short table
    logic table_ok = 1'b0;

    initial begin
        $readmemh("dco_periods.hex", periods);
        table_ok = !$isunknown(periods[0]) && !$isunknown(periods[511]) && periods[0] != 64'd0;
        if (!table_ok)
            $display("dco_divider error: dco_periods.hex is missing or short");
    end

    real origin = 0.0;
    real phase = 0.0;
    real half = 1.0;
    integer boundary = 1;
    integer rising = 0;
    logic running = 1'b0;
    logic [7:0] last_fine;
    logic last_pb;

    logic clk = 1'b0;

    initial
        div = 1'b0;

    function automatic real half_period(input logic [7:0] code, input logic level);
        half_period = periods[{level, code}] * 1.0e-6 / 2.0;
    endfunction

    function automatic real fine_kick(input logic [7:0] old_code, input logic [7:0] new_code);
        real lsb;
        real every;
        integer toggled;
        if (old_code == new_code) begin
            fine_kick = 0.0;
        end else begin
            toggled = old_code ^ new_code;
            lsb = new_code > old_code ? FINE_LSB_UP : FINE_LSB_DOWN;
            every = new_code > old_code ? FINE_ALL_UP : FINE_ALL_DOWN;
            fine_kick = lsb + (every - lsb) * (toggled - 1) / 254.0;
        end
    endfunction

    function automatic real phase_now();
        phase_now = phase + ($realtime - origin) / half;
    endfunction

    // code changes
    always @(posedge en or fine or pb) begin
        if (en === 1'b1 && !running && table_ok) begin
            running = 1'b1;
            origin = $realtime;
            phase = 0.0;
            half = half_period(fine, pb);
            last_fine = fine;
            last_pb = pb;
        end else if (running && (fine !== last_fine || pb !== last_pb)) begin
            phase = phase_now();
            origin = $realtime;
            half = half_period(fine, pb);
            phase = phase - fine_kick(last_fine, fine) / half;
            if (pb !== last_pb)
                phase = phase - UNITS * (pb ? PB_RISE : PB_FALL) / half;
            last_fine = fine;
            last_pb = pb;
        end
        disable timer;
    end

    // the table holds one band, so a band move leaves the model
    always @(coarse or prop)
        if (running && (coarse !== 5'(BAND) || prop !== 3'(UNITS)))
            $display("dco_divider error: codes left the table (coarse %0d, prop %0d) at %0t",
                     coarse, prop, $realtime);

    // half-cycle edges
    real wait_time;

    always begin : timer
        if (!running)
            @(posedge running);
        wait_time = (boundary - phase_now()) * half;
        if (wait_time > 0.0)
            #(wait_time);
        clk = boundary % 2;
        if (clk) begin
            rising = rising + 1;
            if (rising % N == 0)
                div = 1'b1;
            else if (rising % N == 2)
                div = 1'b0;
        end
        boundary = boundary + 1;
    end

    initial
        $display("dco_divider loaded: N %0d band %0d units %0d", N, BAND, UNITS);

endmodule
