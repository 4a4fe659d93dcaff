module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    input  logic        trim_store,
    input  logic [6:0]  trim_result,
    input  logic [15:0] monitor_count,
    input  logic [15:0] status,

    output logic [3:0]  n,
    output logic [15:0] gears,
    output logic [15:0] ki_unit,
    output logic [6:0]  trim_code,
    output logic [3:0]  trim_window,
    output logic [14:0] preset_codes,
    output logic [15:0] preset_fine,
    output logic [7:0]  band_step,
    output logic [15:0] monitor_low,
    output logic [15:0] monitor_high,
    output logic        n_error,
    output logic        restart,
    output logic        trim_request,
    output logic        preset_request
);

    localparam logic [3:0] RATIO = 4'h0, COMMAND = 4'h1, GEARS = 4'h2, KI_UNIT = 4'h3;
    localparam logic [3:0] TRIM_12 = 4'h4, TRIM_13 = 4'h5, TRIM_14 = 4'h6, TRIM_15 = 4'h7;
    localparam logic [3:0] TRIM_WINDOW = 4'h8, PRESET_CODES = 4'h9, PRESET_FINE = 4'ha;
    localparam logic [3:0] BAND_STEP = 4'hb, MONITOR_LOW = 4'hc, MONITOR_HIGH = 4'hd;
    localparam logic [3:0] MONITOR_COUNT = 4'he, STATUS = 4'hf;

    logic [6:0] trims [4];
    logic       trim_write;

    assign trim_code  = trims[n[1:0]];
    assign trim_write = we && addr[3:2] == 2'b01;

    // the trim codes survive rst_n, so a part trimmed once locks on its stored
    // code after every later reset
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            trims[0] <= 7'd64;
            trims[1] <= 7'd64;
            trims[2] <= 7'd64;
            trims[3] <= 7'd64;
        end else begin
            if (trim_write)
                trims[addr[1:0]] <= wdata[6:0];
            if (trim_store)
                trims[n[1:0]] <= trim_result;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n <= 4'd12;
            gears <= {6'd40, 2'd2, 8'd64};
            ki_unit <= 16'd20;
            trim_window <= 4'd5;
            preset_codes <= {7'd64, 3'd4, 5'd16};
            preset_fine <= 16'h8000;
            band_step <= 8'd100;
            monitor_low <= 16'h0000;
            monitor_high <= 16'hffff;
            n_error <= 1'b0;
            restart <= 1'b0;
            trim_request <= 1'b0;
            preset_request <= 1'b0;
        end else begin
            restart <= 1'b0;
            trim_request <= 1'b0;
            preset_request <= 1'b0;
            if (we) begin
                case (addr)
                    RATIO:
                        // the divider has no ratio outside 12 to 15
                        if (wdata >= 16'd12 && wdata <= 16'd15) begin
                            n <= wdata[3:0];
                            restart <= 1'b1;
                        end else begin
                            n_error <= 1'b1;
                        end
                    COMMAND: begin
                        restart <= wdata[0];
                        trim_request <= wdata[1];
                        preset_request <= wdata[2];
                    end
                    GEARS: gears <= wdata;
                    KI_UNIT: ki_unit <= wdata;
                    // a new code for the running N starts the search again
                    TRIM_12, TRIM_13, TRIM_14, TRIM_15: restart <= addr[1:0] == n[1:0];
                    TRIM_WINDOW: trim_window <= wdata[3:0];
                    PRESET_CODES: preset_codes <= wdata[14:0];
                    PRESET_FINE: preset_fine <= wdata;
                    BAND_STEP: band_step <= wdata[7:0];
                    MONITOR_LOW: monitor_low <= wdata;
                    MONITOR_HIGH: monitor_high <= wdata;
                    STATUS:
                        if (wdata[3])
                            n_error <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (addr)
            RATIO: rdata = {12'd0, n};
            GEARS: rdata = gears;
            KI_UNIT: rdata = ki_unit;
            TRIM_12, TRIM_13, TRIM_14, TRIM_15: rdata = {9'd0, trims[addr[1:0]]};
            TRIM_WINDOW: rdata = {12'd0, trim_window};
            PRESET_CODES: rdata = {1'b0, preset_codes};
            PRESET_FINE: rdata = preset_fine;
            BAND_STEP: rdata = {8'd0, band_step};
            MONITOR_LOW: rdata = monitor_low;
            MONITOR_HIGH: rdata = monitor_high;
            MONITOR_COUNT: rdata = monitor_count;
            STATUS: rdata = status;
            default: rdata = 16'd0;
        endcase
    end

endmodule
