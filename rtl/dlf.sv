module dlf #(
    parameter logic [19:0] RESET_VALUE = 20'h80000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        load,
    input  logic [19:0] preset,
    input  logic [15:0] ki,
    input  logic [7:0]  kp,
    output logic [7:0]  fine,
    output logic [19:0] accumulator
);

    localparam logic [19:0] TOP = 20'hfffff;

    logic [11:0] residue;

    // integral path
    logic [20:0] raised;
    logic [20:0] lowered;
    logic [19:0] integral;

    assign raised  = {1'b0, accumulator} + {5'b0, ki};
    assign lowered = {1'b0, accumulator} - {5'b0, ki};

    assign integral = bb ? (lowered[20] ? 20'h0 : lowered[19:0])
                         : (raised[20] ? TOP : raised[19:0]);

    // error-feedback modulator
    logic [12:0] dither;
    logic        carry;

    assign dither = {1'b0, residue} + {1'b0, accumulator[11:0]};
    assign carry  = dither[12];

    // code with proportional term
    logic [9:0]  base;
    logic [10:0] up;
    logic [10:0] down;
    logic [7:0]  code;

    assign base = {2'b0, accumulator[19:12]} + {9'b0, carry};
    assign up   = {1'b0, base} + {3'b0, kp};
    assign down = {1'b0, base} - {3'b0, kp};

    // both sums can pass 255, and down borrows below 0
    assign code = bb ? (down[10] ? 8'd0 : (down > 11'd255 ? 8'd255 : down[7:0]))
                     : (up > 11'd255 ? 8'd255 : up[7:0]);

    // fine is formed from the accumulator before its update, so the integral
    // path reaches the bank one cycle after the proportional term
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= RESET_VALUE;
            residue     <= 12'd0;
            fine        <= RESET_VALUE[19:12];
        end else if (load) begin
            accumulator <= preset;
            residue     <= 12'd0;
            fine        <= preset[19:12];
        end else begin
            accumulator <= integral;
            residue     <= dither[11:0];
            fine        <= code;
        end
    end

endmodule
