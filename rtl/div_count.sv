module div_count (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div,
    output logic [4:0]  delta,
    output logic [15:0] monitor_count
);

    function automatic logic [4:0] to_gray(input logic [4:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [4:0] from_gray(input logic [4:0] value);
        logic [4:0] result;
        result[4] = value[4];
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            result[bit_index] = result[bit_index + 1] ^ value[bit_index];
        return result;
    endfunction

    // gray counter on the divider clock
    // the ring is held while rst_n is low (en low), so no divider edge comes near
    // the reset release and this domain needs no reset synchroniser
    logic [4:0] gray;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n)
            gray <= 5'd0;
        else
            gray <= to_gray(from_gray(gray) + 5'd1);
    end

    // capture on the falling edge of clk_ref, half a cycle from the divider
    // edge in lock, then retime to the rising edge
    logic [4:0] capture;
    logic [4:0] sync;
    logic [4:0] last;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            capture <= 5'd0;
        else
            capture <= gray;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sync <= 5'd0;
            last <= 5'd0;
        end else begin
            sync <= capture;
            last <= from_gray(sync);
        end
    end

    assign delta = from_gray(sync) - last;

    // divider cycles over 1,024 reference cycles
    logic [9:0]  monitor_cycle;
    logic [15:0] monitor_sum;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            monitor_cycle <= 10'd0;
            monitor_sum   <= 16'd0;
            monitor_count <= 16'd0;
        end else begin
            monitor_cycle <= monitor_cycle + 10'd1;
            if (monitor_cycle == 10'd1023) begin
                monitor_count <= monitor_sum + 16'(delta);
                monitor_sum   <= 16'd0;
            end else begin
                monitor_sum <= monitor_sum + 16'(delta);
            end
        end
    end

endmodule
