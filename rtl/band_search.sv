module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enter,
    input  logic       run,
    input  logic [4:0] delta,
    output logic [4:0] code,
    output logic       finishing,
    output logic [4:0] result
);

    localparam int WAIT = 4;
    localparam int CYCLES = 128;

    logic [2:0]         bit_index;
    logic [7:0]         count;
    logic signed [12:0] sum;

    logic               counting;
    logic               window_end;
    logic signed [12:0] sum_next;
    logic               keep;
    logic [4:0]         kept;

    assign counting   = count >= 8'(WAIT);
    assign window_end = count == 8'(WAIT + CYCLES - 1);
    assign sum_next   = counting ? sum + $signed({8'd0, delta}) - 13'sd1 : 13'sd0;

    // more divider cycles than reference cycles: the DCO is fast, so the bit
    // (more capacitance) is kept
    assign keep = sum_next > 13'sd0;

    assign kept      = keep ? code : code & ~(5'd1 << bit_index);
    assign finishing = window_end && bit_index == 3'd0;
    assign result    = kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index <= 3'd4;
            code      <= 5'd16;
            count     <= 8'd0;
            sum       <= 13'sd0;
        end else if (enter) begin
            bit_index <= 3'd4;
            code      <= 5'd16;
            count     <= 8'd0;
            sum       <= 13'sd0;
        end else if (run) begin
            if (!window_end) begin
                count <= count + 8'd1;
                sum   <= sum_next;
            end else begin
                count <= 8'd0;
                sum   <= 13'sd0;
                if (bit_index != 3'd0) begin
                    bit_index <= bit_index - 3'd1;
                    code      <= kept | (5'd1 << (bit_index - 3'd1));
                end else begin
                    code <= kept;
                end
            end
        end
    end

endmodule
