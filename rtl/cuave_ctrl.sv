module cuave_ctrl (
    input  logic        clk_ref,
    input  logic        por_n,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        div,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        en,
    output logic [4:0]  coarse,
    output logic [7:0]  fine,
    output logic [2:0]  prop,
    output logic [6:0]  dac,
    output logic [1:0]  rail_step,
    output logic [2:0]  ratio,
    output logic        lock
);

    localparam logic [2:0] START = 3'd0, SEARCH = 3'd1, TRIM = 3'd2, ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK = 3'd4, HOLD = 3'd5;
    localparam logic [1:0] RAIL_MIDDLE = 2'b01;
    localparam logic [19:0] MID = 20'h80000;
    localparam logic [19:0] TOP = 20'hfffff;
    localparam int START_CYCLES = 24;

    logic [2:0] mode;
    logic [4:0] start_count;
    logic       trimming;
    logic       preset_active;

    // register file
    logic [3:0]  n;
    logic [15:0] gears;
    logic [15:0] ki_unit;
    logic [6:0]  trim_code;
    logic [3:0]  trim_window;
    logic [14:0] preset_codes;
    logic [15:0] preset_fine;
    logic [7:0]  band_step;
    logic [15:0] monitor_low;
    logic [15:0] monitor_high;
    logic        n_error;
    logic        restart_request;
    logic        trim_request;
    logic        preset_request;
    logic [15:0] monitor_count;
    logic [15:0] status;
    logic        trim_store;
    logic [6:0]  trim_result;

    regs registers (
        .clk(clk_ref),
        .rst_n(rst_n),
        .por_n(por_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .trim_store(trim_store),
        .trim_result(trim_result),
        .monitor_count(monitor_count),
        .status(status),
        .n(n),
        .gears(gears),
        .ki_unit(ki_unit),
        .trim_code(trim_code),
        .trim_window(trim_window),
        .preset_codes(preset_codes),
        .preset_fine(preset_fine),
        .band_step(band_step),
        .monitor_low(monitor_low),
        .monitor_high(monitor_high),
        .n_error(n_error),
        .restart(restart_request),
        .trim_request(trim_request),
        .preset_request(preset_request)
    );

    // divider count
    logic [4:0] delta;
    logic       slip;

    div_count counter (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .div(div),
        .delta(delta),
        .monitor_count(monitor_count)
    );

    assign slip = delta != 5'd1;

    // commands override every mode
    logic restart;
    logic preset;
    logic busy;

    assign restart = restart_request || trim_request;
    assign preset  = preset_request && !restart;
    assign busy    = restart || preset;

    // loop filter
    logic [19:0] accumulator;
    logic        saturated;

    assign saturated = accumulator == 20'd0 || accumulator == TOP;

    // band search
    logic [4:0] search_code;
    logic       search_finishing;
    logic [4:0] search_result;
    logic       search_last;
    logic       start_done;
    logic       enter_search;

    assign start_done   = mode == START && start_count == 5'(START_CYCLES - 1);
    assign enter_search = restart || start_done;
    assign search_last  = mode == SEARCH && search_finishing;

    band_search search (
        .clk(clk_ref),
        .rst_n(rst_n),
        .enter(enter_search),
        .run(mode == SEARCH && !busy),
        .delta(delta),
        .code(search_code),
        .finishing(search_finishing),
        .result(search_result)
    );

    // trim
    logic [6:0] trim_dac;
    logic [1:0] trim_rail;
    logic       trim_measured;
    logic       trim_finishing;
    logic       trim_finished;
    logic       trim_fail;
    logic       enter_trim;

    assign enter_trim    = !busy && search_last && trimming;
    assign trim_finished = mode == TRIM && trim_finishing;
    assign trim_store    = trim_finished && !busy;

    trim dac_trim (
        .clk(clk_ref),
        .rst_n(rst_n),
        .clear(trim_request),
        .enter(enter_trim),
        .run(mode == TRIM && !busy),
        .delta(delta),
        .window_setting(trim_window),
        .code(trim_dac),
        .rail(trim_rail),
        .measured(trim_measured),
        .finished(trim_finishing),
        .result(trim_result),
        .fail(trim_fail)
    );

    // acquisition and tracking
    logic        loss;
    logic        enter_acquire;
    logic        enter_track;
    logic [4:0]  band;
    logic [2:0]  units;
    logic [15:0] loop_ki;
    logic [7:0]  loop_kp;
    logic        loop_load;
    logic [19:0] loop_target;
    logic        acquire_fail;
    logic        acquire_done;
    logic        acquire_quiet;
    logic        band_fail;
    logic        nominal_only;
    logic        slew_term;
    logic        long_run;

    assign enter_acquire = !busy && ((search_last && !trimming) || trim_finished || loss);
    assign enter_track   = preset || (!busy && mode == ACQUIRE && acquire_done);

    acquire loop_control (
        .clk(clk_ref),
        .rst_n(rst_n),
        .restart(restart),
        .preset(preset),
        .preset_band(preset_codes[4:0]),
        .preset_units(preset_codes[7:5]),
        .search_last(search_last),
        .search_result(search_result),
        .enter(enter_acquire),
        .acquiring(mode == ACQUIRE),
        .tracking(mode == TRACK),
        .enter_track(enter_track),
        .loss(loss),
        .locked(lock),
        .bb(bb),
        .delta(delta),
        .accumulator(accumulator),
        .ki_unit(ki_unit),
        .gear_settings(gears),
        .nominal(band_step),
        .band(band),
        .units(units),
        .ki(loop_ki),
        .kp(loop_kp),
        .load(loop_load),
        .target(loop_target),
        .fail(acquire_fail),
        .done(acquire_done),
        .done_quiet(acquire_quiet),
        .band_fail(band_fail),
        .nominal_only(nominal_only),
        .term(slew_term),
        .long_run(long_run)
    );

    lock_det lock_detector (
        .clk(clk_ref),
        .rst_n(rst_n),
        .clear(busy || enter_track),
        .first_clean(enter_track && !preset && acquire_quiet),
        .run(mode == TRACK),
        .bb(bb),
        .term(slew_term),
        .long_run(long_run),
        .slip(slip),
        .saturated(saturated),
        .code(accumulator[19:12]),
        .loss(loss),
        .lock(lock)
    );

    // loop filter controls
    logic [15:0] ki;
    logic [7:0]  kp;
    logic        load;
    logic [19:0] preset_value;

    always_comb begin
        ki = 16'd0;
        kp = 8'd0;
        load = 1'b0;
        preset_value = MID;
        if (preset) begin
            load = 1'b1;
            preset_value = {preset_fine, 4'd0};
        end else if (restart || mode == START || mode == SEARCH || mode == TRIM) begin
            load = 1'b1;
        end else if (mode == ACQUIRE || mode == TRACK) begin
            ki = loop_ki;
            kp = loop_kp;
            load = loop_load;
            preset_value = loop_target;
        end
    end

    dlf loop_filter (
        .clk(clk_ref),
        .rst_n(rst_n),
        .bb(bb),
        .load(load),
        .preset(preset_value),
        .ki(ki),
        .kp(kp),
        .fine(fine),
        .accumulator(accumulator)
    );

    // sequencer
    logic [2:0] mode_next;

    always_comb begin
        if (restart)
            mode_next = SEARCH;
        else if (preset)
            mode_next = TRACK;
        else if (start_done)
            mode_next = SEARCH;
        else if (search_last)
            mode_next = trimming ? TRIM : ACQUIRE;
        else if (trim_finished)
            mode_next = ACQUIRE;
        else if (mode == ACQUIRE && acquire_fail)
            mode_next = HOLD;
        else if (mode == ACQUIRE && acquire_done)
            mode_next = TRACK;
        else if (loss)
            mode_next = ACQUIRE;
        else
            mode_next = mode;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            mode <= START;
            en <= 1'b0;
            start_count <= 5'd0;
            trimming <= 1'b0;
            preset_active <= 1'b0;
        end else begin
            mode <= mode_next;
            en <= 1'b1;
            if (mode == START && !start_done)
                start_count <= start_count + 5'd1;
            if (restart)
                trimming <= trim_request;
            else if (trim_finished)
                trimming <= 1'b0;
            if (restart)
                preset_active <= 1'b0;
            else if (preset)
                preset_active <= 1'b1;
        end
    end

    // codes to the analog blocks
    assign coarse    = mode == SEARCH ? search_code : band;
    assign prop      = mode == ACQUIRE || mode == TRACK ? units : 3'd0;
    assign dac       = mode == TRIM ? trim_dac : preset_active ? preset_codes[14:8] : trim_code;
    assign rail_step = mode == TRIM ? trim_rail : RAIL_MIDDLE;
    assign ratio     = n[2:0];

    assign status = {3'd0, band, mode, nominal_only, n_error, trim_fail, band_fail, lock};

endmodule
