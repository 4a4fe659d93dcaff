module acquire (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        restart,
    input  logic        preset,
    input  logic [4:0]  preset_band,
    input  logic [2:0]  preset_units,
    input  logic        search_last,
    input  logic [4:0]  search_result,
    input  logic        enter,
    input  logic        acquiring,
    input  logic        tracking,
    input  logic        enter_track,
    input  logic        loss,
    input  logic        locked,

    input  logic        bb,
    input  logic [4:0]  delta,
    input  logic [19:0] accumulator,
    input  logic [15:0] ki_unit,
    input  logic [15:0] gear_settings,
    input  logic [7:0]  nominal,

    output logic [4:0]  band,
    output logic [2:0]  units,
    output logic [15:0] ki,
    output logic [7:0]  kp,
    output logic        load,
    output logic [19:0] target,
    output logic        fail,
    output logic        done,
    output logic        done_quiet,
    output logic        band_fail,
    output logic        nominal_only,
    output logic        term,
    output logic        long_run
);

    localparam logic [19:0] TOP = 20'hfffff;
    localparam logic [19:0] MID = 20'h80000;
    localparam logic [1:0] GEARING = 2'd0, UP = 2'd1, DOWN = 2'd2, RETURN = 2'd3;
    localparam int LONG_CYCLES = 64;
    localparam int SHORT_CYCLES = 32;
    localparam logic [1:0] VISIT_GEAR = 2'd0;
    localparam logic [1:0] RETURN_GEAR = 2'd1;
    localparam logic [1:0] TRACK_GEAR = 2'd1;
    localparam int PIN_CYCLES = 32;
    localparam int OUTER = 32;
    localparam int VISIT_MARGIN = 16;
    localparam int VALID_MARGIN = 8;
    localparam int BALANCE_LIMIT = 24;
    localparam int FINE_SPAN = 4;
    localparam logic [6:0] RUN_LIMIT = 7'd32;
    localparam logic [6:0] RUN_LIMIT_LOCKED = 7'd64;
    localparam logic [7:0] RUN_KP_LOCKED = 8'd4;
    localparam logic [6:0] RUN_REST = 7'd64;

    logic [1:0]        phase;
    logic [1:0]        gear;
    logic [5:0]        gear_count;
    logic [4:0]        pin_count;
    logic signed [7:0] slip_sum;
    logic signed [7:0] gear_balance;
    logic [7:0]        gear_code;
    logic              gear_steady;
    logic [4:0]        home_band;
    logic [19:0]       home_accumulator;
    logic [19:0]       up_step;
    logic [19:0]       down_step;
    logic              up_valid;
    logic              down_valid;
    logic              visit_down;
    logic              steps_measured;
    logic              settling;
    logic              moved_up;

    // gains
    logic [2:0]  table_units;
    logic [18:0] ki_track;

    gain_lookup gains (
        .band(search_result),
        .units(table_units)
    );

    // both gains fall by the same power of two from gear to gear
    logic [7:0]  kp_start;
    logic [1:0]  gear_shift;
    logic [15:0] ki_start;
    logic [3:0]  shift_amount;

    assign kp_start     = gear_settings[7:0];
    assign gear_shift   = gear_settings[9:8];
    assign ki_start     = {1'b0, gear_settings[15:10], 9'd0};
    assign shift_amount = 4'(gear_shift) * 4'(gear);
    assign ki_track     = 19'(units) * 19'(ki_unit);

    // steps, measured where a neighbour was reached
    logic [19:0] nominal_step;
    logic [19:0] step_up;
    logic [19:0] step_down;

    assign nominal_step = {nominal, 12'd0};
    assign step_up   = up_valid ? up_step : down_valid ? down_step : nominal_step;
    assign step_down = down_valid ? down_step : up_valid ? up_step : nominal_step;
    assign nominal_only = steps_measured && !up_valid && !down_valid;

    logic        track_up;
    logic        track_down;
    logic [19:0] track_target;

    track band_track (
        .accumulator(accumulator),
        .band(band),
        .step_up(step_up),
        .step_down(step_down),
        .settling(settling),
        .move_up(track_up),
        .move_down(track_down),
        .shifted(track_target)
    );

    // where the gears stand
    logic [7:0]        code;
    logic              saturated;
    logic              slip;
    logic              short;
    logic              long_gear;
    logic              gear_end;
    logic              last_gear;
    logic              pinned;
    logic signed [8:0] slip_total;
    logic signed [7:0] slip_next;
    logic              settled;
    logic              visit_up_ok;
    logic              visit_down_ok;
    logic [20:0]       raised;
    logic [20:0]       lowered;
    logic [20:0]       home_raised;
    logic [19:0]       up_target;
    logic [19:0]       down_target;
    logic [19:0]       home_down_target;

    assign code       = accumulator[19:12];
    assign saturated  = accumulator == 20'd0 || accumulator == TOP;
    assign slip       = delta != 5'd1;
    assign short      = phase != GEARING;
    assign last_gear  = gear == 2'd3;
    assign long_gear  = settling || last_gear || (!short && gear == 2'd0);
    assign gear_end   = gear_count == (long_gear ? 6'(LONG_CYCLES - 1) : 6'(SHORT_CYCLES - 1));
    assign pinned     = saturated && pin_count == 5'(PIN_CYCLES - 1);
    assign slip_total = 9'(slip_sum) + $signed({4'd0, delta}) - 9'sd1;
    assign slip_next  = slip_total > 9'sd127 ? 8'sd127
                      : slip_total < -9'sd128 ? -8'sd128 : slip_total[7:0];
    assign settled    = gear_end && last_gear;

    assign visit_up_ok   = band != 5'd31 && 9'(code) >= 9'(nominal) + 9'(VISIT_MARGIN);
    assign visit_down_ok = band != 5'd0 && 9'(code) + 9'(nominal) <= 9'(255 - VISIT_MARGIN);

    assign raised      = {1'b0, accumulator} + {1'b0, nominal_step};
    assign lowered     = {1'b0, accumulator} - {1'b0, nominal_step};
    assign home_raised = {1'b0, home_accumulator} + {1'b0, nominal_step};
    assign up_target   = lowered[20] ? 20'd0 : lowered[19:0];
    assign down_target = raised[20] ? TOP : raised[19:0];
    assign home_down_target = home_raised[20] ? TOP : home_raised[19:0];

    // the last gear's window, judged as a lock window
    logic              window_start;
    logic signed [7:0] balance_next;
    logic signed [8:0] code_error;
    logic              steady_next;
    logic              quiet;
    logic              neighbour_valid;
    logic              abandon;

    assign window_start = gear_count == 6'd0;
    assign balance_next = (window_start ? 8'sd0 : gear_balance) + (bb ? 8'sd1 : -8'sd1);
    assign code_error   = $signed({1'b0, code}) - $signed({1'b0, gear_code});
    assign steady_next  = (window_start || (gear_steady && code_error <= FINE_SPAN && code_error >= -FINE_SPAN))
                       && !slip;
    assign quiet        = steady_next && balance_next <= BALANCE_LIMIT && balance_next >= -BALANCE_LIMIT;
    assign neighbour_valid = code >= 8'(VALID_MARGIN) && code <= 8'(255 - VALID_MARGIN) && quiet;

    // A neighbour beyond reach slips or pins. Its visit ends at once, and the
    // gears run again at home, because the phase has run far off.
    assign abandon = (phase == UP || phase == DOWN) && (slip || pinned);

    // what this edge does
    typedef enum logic [2:0] {NONE, MOVE, SHIFT, VISIT, BACK, REGEAR, DONE} action_t;

    action_t     action;
    logic        direction_up;
    logic [1:0]  target_phase;
    logic [4:0]  target_band;
    logic [19:0] action_target;
    logic [5:0]  moved_band;

    always_comb begin
        action = NONE;
        direction_up = 1'b0;
        target_phase = GEARING;
        action_target = MID;
        if (pinned && !short) begin
            // slips outrank the end that bb pinned, because bb aliases when the
            // divider runs far off the reference
            action = MOVE;
            direction_up = slip_next != 8'sd0 ? slip_next > 8'sd0 : accumulator == TOP;
        end else if (gear_end && !short && gear != 2'd0 && slip_next != 8'sd0) begin
            // slips after the first gear mean the band cannot hold the target
            action = MOVE;
            direction_up = slip_next > 8'sd0;
        end else if (settled && !short) begin
            if (code < 8'(OUTER) && band != 5'd0) begin
                action = SHIFT;
                action_target = down_target;
            end else if (code >= 8'(256 - OUTER) && band != 5'd31) begin
                action = SHIFT;
                direction_up = 1'b1;
                action_target = up_target;
            end else if (steps_measured) begin
                action = DONE;
            end else if (visit_up_ok) begin
                action = VISIT;
                target_phase = UP;
                direction_up = 1'b1;
                action_target = up_target;
            end else if (visit_down_ok) begin
                action = VISIT;
                target_phase = DOWN;
                action_target = down_target;
            end else begin
                action = DONE;
            end
        end else if (abandon || (phase == RETURN && slip)) begin
            action = REGEAR;
            action_target = home_accumulator;
        end else if (settled) begin
            if (phase == UP && visit_down) begin
                action = VISIT;
                target_phase = DOWN;
                action_target = home_down_target;
            end else if (phase != RETURN) begin
                action = BACK;
                target_phase = RETURN;
                action_target = home_accumulator;
            end else begin
                action = DONE;
            end
        end
    end

    assign moved_band = direction_up ? {1'b0, band} + 6'd1 : {1'b0, band} - 6'd1;
    assign fail = acquiring && (action == MOVE || action == SHIFT) && moved_band[5];
    assign done = action == DONE;
    assign done_quiet = quiet;

    always_comb begin
        if (action == BACK || action == REGEAR)
            target_band = home_band;
        else if (action == VISIT && short)
            target_band = home_band - 5'd1;
        else
            target_band = moved_band[4:0];
    end

    // In tracking a run of equal decisions longer than the limit cycle's means
    // the phase is slewing, and a digital term helps the units until the run
    // ends. A rest follows, so that the term's own overshoot cannot start the
    // next one. Before lock the term pulls in the phase left at the handover
    // from the 32nd decision. In lock it waits for the 64th, which the runs of
    // a DCO walk at its budget seldom reach.
    logic       last_bb;
    logic [6:0] run_length;
    logic [6:0] run_next;
    logic [6:0] rest;
    logic       boosting;
    logic       boost;

    assign run_next = bb != last_bb ? 7'd1
                    : run_length == RUN_LIMIT_LOCKED ? RUN_LIMIT_LOCKED : run_length + 7'd1;
    assign boost    = (locked ? run_next == RUN_LIMIT_LOCKED : run_next >= RUN_LIMIT)
                    && rest == 7'd0 && tracking;
    assign term     = boost;
    assign long_run = run_next == RUN_LIMIT_LOCKED;

    // loop filter controls while acquiring or tracking
    logic [15:0] ki_gear;
    logic [7:0]  kp_gear;

    assign ki_gear = ki_start >> shift_amount;
    assign kp_gear = kp_start >> shift_amount;

    always_comb begin
        ki = 16'd0;
        kp = 8'd0;
        load = 1'b0;
        target = MID;
        if (acquiring) begin
            ki = ki_gear;
            kp = kp_gear;
            load = action != NONE && action != DONE && !fail;
            target = action_target;
        end else if (tracking) begin
            if (settling) begin
                ki = ki_gear;
                kp = kp_gear;
            end else begin
                ki = ki_track > 19'hffff ? 16'hffff : ki_track[15:0];
                kp = boost ? (locked ? RUN_KP_LOCKED : 8'(units)) : 8'd0;
            end
            load = (track_up || track_down) && !loss;
            target = track_target;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= 5'd16;
            units <= 3'd0;
            phase <= GEARING;
            gear <= 2'd0;
            gear_count <= 6'd0;
            pin_count <= 5'd0;
            slip_sum <= 8'sd0;
            gear_balance <= 8'sd0;
            gear_code <= 8'd0;
            gear_steady <= 1'b0;
            last_bb <= 1'b0;
            run_length <= 7'd0;
            rest <= 7'd0;
            boosting <= 1'b0;
            home_band <= 5'd16;
            home_accumulator <= MID;
            up_step <= 20'd0;
            down_step <= 20'd0;
            up_valid <= 1'b0;
            down_valid <= 1'b0;
            visit_down <= 1'b0;
            steps_measured <= 1'b0;
            settling <= 1'b0;
            moved_up <= 1'b0;
            band_fail <= 1'b0;
        end else begin
            last_bb <= bb;
            run_length <= run_next;
            boosting <= boost;
            rest <= boosting && !boost ? RUN_REST : rest == 7'd0 ? 7'd0 : rest - 7'd1;
            if (restart) begin
                band_fail <= 1'b0;
            end else if (preset) begin
                band <= preset_band;
                units <= preset_units;
                steps_measured <= 1'b0;
                up_valid <= 1'b0;
                down_valid <= 1'b0;
                band_fail <= 1'b0;
            end else if (search_last) begin
                band <= search_result;
                units <= table_units;
                steps_measured <= 1'b0;
                up_valid <= 1'b0;
                down_valid <= 1'b0;
            end else if (fail) begin
                band_fail <= 1'b1;
            end else if (acquiring) begin
                pin_count <= saturated ? pin_count + 5'd1 : 5'd0;
                slip_sum <= slip_next;
                case (action)
                    MOVE, SHIFT, REGEAR: begin
                        band <= target_band;
                        phase <= GEARING;
                        gear <= 2'd0;
                        gear_count <= 6'd0;
                        pin_count <= 5'd0;
                        slip_sum <= 8'sd0;
                    end
                    VISIT: begin
                        band <= target_band;
                        phase <= target_phase;
                        gear <= VISIT_GEAR;
                        gear_count <= 6'd0;
                        pin_count <= 5'd0;
                        slip_sum <= 8'sd0;
                    end
                    BACK: begin
                        band <= target_band;
                        phase <= RETURN;
                        gear <= RETURN_GEAR;
                        gear_count <= 6'd0;
                        pin_count <= 5'd0;
                        slip_sum <= 8'sd0;
                    end
                    default: begin
                        if (!gear_end)
                            gear_count <= gear_count + 6'd1;
                        else if (!last_gear) begin
                            gear <= gear + 2'd1;
                            gear_count <= 6'd0;
                            slip_sum <= 8'sd0;
                        end
                    end
                endcase
                if (settled && !short && action == VISIT) begin
                    steps_measured <= 1'b1;
                    up_valid <= 1'b0;
                    down_valid <= 1'b0;
                    home_band <= band;
                    home_accumulator <= accumulator;
                    visit_down <= visit_down_ok;
                end else if (settled && !short && action == DONE && !steps_measured) begin
                    steps_measured <= 1'b1;
                    up_valid <= 1'b0;
                    down_valid <= 1'b0;
                end
                if ((settled || abandon) && phase == UP) begin
                    up_step <= home_accumulator > accumulator ? home_accumulator - accumulator : 20'd0;
                    up_valid <= settled && neighbour_valid && !abandon;
                end else if ((settled || abandon) && phase == DOWN) begin
                    down_step <= accumulator > home_accumulator ? accumulator - home_accumulator : 20'd0;
                    down_valid <= settled && neighbour_valid && !abandon;
                end
            end else if (tracking && (track_up || track_down) && !loss) begin
                band <= track_up ? band + 5'd1 : band - 5'd1;
                settling <= 1'b1;
                moved_up <= track_up;
                gear <= TRACK_GEAR;
                gear_count <= 6'd0;
                home_accumulator <= accumulator;
            end else if (tracking && settling) begin
                // a settle that did not end quiet keeps the step it had
                if (settled) begin
                    settling <= 1'b0;
                    steps_measured <= 1'b1;
                    if (moved_up && neighbour_valid) begin
                        up_step <= home_accumulator > accumulator ? home_accumulator - accumulator : 20'd0;
                        up_valid <= 1'b1;
                    end else if (!moved_up && neighbour_valid) begin
                        down_step <= accumulator > home_accumulator ? accumulator - home_accumulator : 20'd0;
                        down_valid <= 1'b1;
                    end
                end else if (gear_end) begin
                    gear <= gear + 2'd1;
                    gear_count <= 6'd0;
                end else begin
                    gear_count <= gear_count + 6'd1;
                end
            end
            if (acquiring || (tracking && settling)) begin
                gear_balance <= balance_next;
                gear_steady <= steady_next;
                if (window_start)
                    gear_code <= code;
            end
            if (enter || enter_track)
                settling <= 1'b0;
            if (enter) begin
                phase <= GEARING;
                gear <= 2'd0;
                gear_count <= 6'd0;
                pin_count <= 5'd0;
                slip_sum <= 8'sd0;
            end
        end
    end

endmodule
