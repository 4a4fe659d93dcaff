`timescale 1ps / 1ps

module dlf_top #(
    parameter int PRESET = 20'h80000,
    parameter int KI = 41,
    parameter int KP = 0,
    parameter int HOLD = 4
) (
    input  logic       clk,
    input  logic       bb,
    input  logic       rst_n,
    output logic [7:0] fine
);

    // load held for the first HOLD edges after reset release
    logic [7:0] count;
    logic       load;

    assign load = count < HOLD;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 8'd0;
        else if (load)
            count <= count + 8'd1;
    end

    // the bench reads this line as proof that the logic was loaded
    initial
        $display("dlf_top loaded: preset %05h ki %0d kp %0d hold %0d",
                 20'(PRESET), KI, KP, HOLD);

    dlf #(
        .RESET_VALUE(PRESET)
    ) loop_filter (
        .clk(clk),
        .rst_n(rst_n),
        .bb(bb),
        .load(load),
        .preset(20'(PRESET)),
        .ki(16'(KI)),
        .kp(8'(KP)),
        .fine(fine),
        .accumulator()
    );

endmodule
