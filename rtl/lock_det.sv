module lock_det (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       first_clean,
    input  logic       run,
    input  logic       bb,
    input  logic       term,
    input  logic       long_run,
    input  logic       slip,
    input  logic       saturated,
    input  logic [7:0] code,
    output logic       loss,
    output logic       lock
);

    localparam int WINDOW = 64;
    localparam int WINDOWS = 3;
    localparam int BALANCE_LIMIT = 24;
    localparam int FINE_SPAN = 4;
    localparam int TERM_CYCLES = 4;
    localparam int PIN_CYCLES = 32;
    localparam int BLANK_CYCLES = 3;

    logic [5:0]        window_count;
    logic signed [7:0] balance;
    logic [7:0]        window_code;
    logic              window_clean;
    logic [2:0]        window_term;
    logic              window_long;
    logic [1:0]        clean_windows;
    logic [4:0]        saturated_count;
    logic [1:0]        blank_count;

    logic              first;
    logic              last;
    logic signed [7:0] balance_next;
    logic signed [8:0] code_error;
    logic              clean_next;
    logic [2:0]        term_next;
    logic              long_next;
    logic              clean;

    assign first = window_count == 6'd0;
    assign last  = window_count == 6'(WINDOW - 1);

    assign balance_next = (first ? 8'sd0 : balance) + (bb ? 8'sd1 : -8'sd1);
    assign code_error   = $signed({1'b0, code}) - $signed({1'b0, window_code});
    assign clean_next   = first || (window_clean && code_error <= FINE_SPAN && code_error >= -FINE_SPAN);
    // a supply tone that the slew term holds balances a window as a loop in
    // lock does, but keeps the term on for many cycles or a run going to 64
    assign term_next    = first ? {2'd0, term} : window_term == 3'd7 ? 3'd7 : window_term + {2'd0, term};
    assign long_next    = (!first && window_long) || long_run;
    assign clean        = last && clean_next
                        && balance_next <= BALANCE_LIMIT && balance_next >= -BALANCE_LIMIT
                        && term_next <= 3'(TERM_CYCLES) && !long_next;

    // a slip or a pinned accumulator, never a bb pattern, drops lock
    // slips are ignored for the first cycles in tracking, because the count
    // pipeline still holds the divider cycles from before a preset start
    assign loss = run && ((slip && blank_count == 2'(BLANK_CYCLES))
                       || (saturated && saturated_count == 5'(PIN_CYCLES - 1)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= 6'd0;
            balance <= 8'sd0;
            window_code <= 8'd0;
            window_clean <= 1'b0;
            window_term <= 3'd0;
            window_long <= 1'b0;
            clean_windows <= 2'd0;
            saturated_count <= 5'd0;
            blank_count <= 2'd0;
            lock <= 1'b0;
        end else if (clear) begin
            // acquisition ends on a quiet window, which counts as the first
            window_count <= 6'd0;
            clean_windows <= first_clean ? 2'd1 : 2'd0;
            saturated_count <= 5'd0;
            blank_count <= 2'd0;
            lock <= 1'b0;
        end else if (run) begin
            if (blank_count != 2'(BLANK_CYCLES))
                blank_count <= blank_count + 2'd1;
            saturated_count <= (loss || !saturated) ? 5'd0 : saturated_count + 5'd1;
            window_count <= last ? 6'd0 : window_count + 6'd1;
            balance <= balance_next;
            window_clean <= clean_next;
            window_term <= term_next;
            window_long <= long_next;
            if (first)
                window_code <= code;
            if (last)
                clean_windows <= !clean ? 2'd0
                               : clean_windows == 2'(WINDOWS) ? clean_windows : clean_windows + 2'd1;
            if (loss)
                lock <= 1'b0;
            else if (clean && clean_windows == 2'(WINDOWS - 1))
                lock <= 1'b1;
        end
    end

endmodule
