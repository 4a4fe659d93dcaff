module trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enter,
    input  logic       run,
    input  logic [4:0] delta,
    input  logic [3:0] window_setting,
    output logic [6:0] code,
    output logic [1:0] rail,
    output logic       measured,
    output logic       finished,
    output logic [6:0] result,
    output logic       fail
);

    localparam logic [1:0] IDLE = 2'd0, LOW_END = 2'd1, HIGH_END = 2'd2, BISECT = 2'd3;
    localparam logic [1:0] RAIL_LOW = 2'b00, RAIL_MIDDLE = 2'b01, RAIL_HIGH = 2'b11;
    localparam int SETTLE = 16;

    function automatic logic signed [1:0] sign_of(input logic signed [21:0] value);
        return value > 0 ? 2'sd1 : (value < 0 ? -2'sd1 : 2'sd0);
    endfunction

    function automatic logic [21:0] magnitude(input logic signed [21:0] value);
        return value < 0 ? -value : value;
    endfunction

    logic [1:0]         state;
    logic [16:0]        count;
    logic signed [21:0] sum;
    logic [6:0]         low;
    logic [6:0]         high;
    logic signed [21:0] low_difference;
    logic signed [21:0] high_difference;

    // window of 128 << setting cycles, at most 65,536
    logic [16:0] window;
    assign window = 17'd128 << (window_setting > 4'd9 ? 4'd9 : window_setting);

    logic               counting;
    logic               window_end;
    logic signed [21:0] sum_next;

    assign counting   = count >= 17'(SETTLE);
    assign window_end = count == 17'(SETTLE) + window - 17'd1;
    assign sum_next   = !counting ? sum
                      : rail == RAIL_HIGH ? sum + $signed({17'd0, delta})
                      : sum - $signed({17'd0, delta});
    assign measured   = window_end && rail == RAIL_LOW;

    // bracket after this measurement
    logic [6:0]         low_next;
    logic [6:0]         high_next;
    logic signed [21:0] low_difference_next;
    logic signed [21:0] high_difference_next;
    logic               exact;
    logic               ends_agree;
    logic [6:0]         smaller;

    always_comb begin
        low_next = low;
        high_next = high;
        low_difference_next = low_difference;
        high_difference_next = high_difference;
        exact = 1'b0;
        if (state == LOW_END)
            low_difference_next = sum_next;
        else if (state == HIGH_END)
            high_difference_next = sum_next;
        else if (sum_next == 22'sd0)
            exact = 1'b1;
        else if (sign_of(sum_next) == sign_of(low_difference)) begin
            low_next = code;
            low_difference_next = sum_next;
        end else begin
            high_next = code;
            high_difference_next = sum_next;
        end
    end

    assign ends_agree = sign_of(low_difference_next) == sign_of(high_difference_next);
    assign smaller = magnitude(low_difference_next) <= magnitude(high_difference_next)
                   ? low_next : high_next;
    assign finished = measured && ((state == HIGH_END && ends_agree)
                   || (state != LOW_END && (exact || high_next - low_next <= 7'd1)));
    assign result = exact ? code : smaller;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= 7'd0;
            rail <= RAIL_MIDDLE;
            count <= 17'd0;
            sum <= 22'sd0;
            low <= 7'd0;
            high <= 7'd127;
            low_difference <= 22'sd0;
            high_difference <= 22'sd0;
            fail <= 1'b0;
        end else begin
            if (clear)
                fail <= 1'b0;
            if (enter) begin
                state <= LOW_END;
                code <= 7'd0;
                rail <= RAIL_HIGH;
                count <= 17'd0;
                sum <= 22'sd0;
                low <= 7'd0;
                high <= 7'd127;
            end else if (run) begin
                if (!window_end) begin
                    count <= count + 17'd1;
                    sum <= sum_next;
                end else if (rail == RAIL_HIGH) begin
                    count <= 17'd0;
                    sum <= sum_next;
                    rail <= RAIL_LOW;
                end else begin
                    count <= 17'd0;
                    sum <= 22'sd0;
                    rail <= RAIL_HIGH;
                    low <= low_next;
                    high <= high_next;
                    low_difference <= low_difference_next;
                    high_difference <= high_difference_next;
                    if (finished) begin
                        state <= IDLE;
                        code <= result;
                        rail <= RAIL_MIDDLE;
                        fail <= state == HIGH_END && ends_agree;
                    end else if (state == LOW_END) begin
                        state <= HIGH_END;
                        code <= 7'd127;
                    end else begin
                        state <= BISECT;
                        code <= 7'((8'(low_next) + 8'(high_next)) >> 1);
                    end
                end
            end
        end
    end

endmodule
