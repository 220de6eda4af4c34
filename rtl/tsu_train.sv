module tsu_train (
    input  logic        clk1g,
    input  logic        rst_n,

    input  logic        restart,
    input  logic        retrain,
    input  logic        follower,
    input  logic        far_prbs15,
    input  logic        force_half,
    input  logic        forced_half,
    input  logic [7:0]  coarse_skew,
    input  logic        track_enable,
    input  logic        track_now,
    input  logic [15:0] track_interval,

    input  logic [5:0][15:0] hits,
    input  logic [7:0][15:0] corr,
    input  logic [15:0] window_errors,

    input  logic        far_trained,
    input  logic        far_request,
    input  logic        far_acknowledge,
    output logic        trained_out,
    output logic        request_out,
    output logic        acknowledge_out,

    output logic        measure_clear,
    output logic        measure_enable,
    output logic        count_hits,
    output logic        count_lags,
    output logic        measure_subtract,
    output logic [5:0]  lag_select,
    output logic        check_prbs15,
    output logic        tx_prbs15,

    output logic [5:0]  weight,
    output logic [3:0][5:0] taps_sm,
    output logic        half,
    output logic [5:0][7:0] thr_sm,
    output logic [6:0]  delay,

    output logic [3:0]  step,
    output logic [7:0]  failure,
    output logic        trained,
    output logic        rx_valid,
    output logic        window_timeout,
    output logic        window_restore,
    output logic [5:0]  cursor_lag,
    output logic [3:0][2:0] tap_lag,
    output logic [15:0] windows_done
);

    // operations of the bring-up program
    localparam logic [3:0] OP_SETTLE = 4'd0, OP_LEADER = 4'd1, OP_ACTIVITY = 4'd2, OP_THRESH = 4'd3,
                           OP_COARSE = 4'd4, OP_FINE = 4'd5, OP_CURSOR = 4'd6, OP_TAPLAG = 4'd7,
                           OP_LOOP = 4'd8, OP_RESIDUE = 4'd9, OP_CHECK = 4'd10, OP_TRAINED = 4'd11,
                           OP_WINDOW = 4'd12, OP_FAILED = 4'd13;

    localparam logic [3:0] STEP_FAILED = 4'd9, STEP_WINDOW = 4'd10;

    localparam logic [7:0] FAIL_TIMEOUT = 8'h10, FAIL_THRESHOLD = 8'h20, FAIL_WEIGHT = 8'h30,
                           FAIL_TAP = 8'h40, FAIL_DELAY = 8'h50, FAIL_CURSOR = 8'h60,
                           FAIL_WINDOW = 8'h70, FAIL_CHECK = 8'h80;

    localparam int GUARD = 12;
    localparam int SETTLE_CYCLES = 64;
    localparam int ACTIVITY_LIMIT = 4096;
    localparam int LEADER_LIMIT = 65535;
    localparam int STATE_LIMIT = 32767;
    localparam int REQUEST_LIMIT = 512;
    localparam int QUIET_CYCLES = 48;
    localparam int LOCAL_REACH = 16;
    localparam logic [5:0] HEADROOM = 6'd4;
    localparam logic [9:0] W_ACTIVITY = 10'd64, W_THRESH = 10'd32, W_ERRORS = 10'd16, W_SCAN = 10'd128,
                           W_REFINE = 10'd512, W_TAP = 10'd256, W_LOOP = 10'd128, W_RESIDUE = 10'd128,
                           W_CHECK = 10'd256, W_TRACK = 10'd256, W_EDGE = 10'd256;
    localparam logic [15:0] CURSOR_FLOOR = 16'd1000, TAP_FLOOR = 16'd700, TRACK_DEAD_BAND = 16'd300;

    localparam logic [1:0] THR_DATA = 2'd0, THR_SEARCH = 2'd1, THR_PARK = 2'd2, THR_PROBE = 2'd3;

    // bring-up program as step, operation and argument (bit 0 half or a local search, bit 1 second pass)
    function automatic logic [9:0] program_entry(input logic [4:0] pc);
        case (pc)
            5'd0:  return {4'd1, OP_SETTLE, 2'd0};
            5'd1:  return {4'd1, OP_LEADER, 2'd0};
            5'd2:  return {4'd2, OP_ACTIVITY, 2'd0};
            5'd3:  return {4'd3, OP_THRESH, 2'd0};
            5'd4:  return {4'd4, OP_COARSE, 2'd0};
            5'd5:  return {4'd5, OP_THRESH, 2'd0};
            5'd6:  return {4'd5, OP_CURSOR, 2'd0};
            5'd7:  return {4'd5, OP_TAPLAG, 2'd0};
            5'd8:  return {4'd5, OP_LOOP, 2'd0};
            5'd9:  return {4'd5, OP_RESIDUE, 2'd0};
            5'd10: return {4'd5, OP_TAPLAG, 2'd1};
            5'd11: return {4'd5, OP_LOOP, 2'd1};
            5'd12: return {4'd5, OP_RESIDUE, 2'd1};
            5'd13: return {4'd6, OP_THRESH, 2'd0};
            5'd14: return {4'd6, OP_FINE, 2'd0};
            5'd15: return {4'd7, OP_THRESH, 2'd0};
            5'd16: return {4'd7, OP_CURSOR, 2'd1};
            5'd17: return {4'd7, OP_TAPLAG, 2'd2};
            5'd18: return {4'd7, OP_LOOP, 2'd2};
            5'd19: return {4'd7, OP_RESIDUE, 2'd2};
            5'd20: return {4'd7, OP_TAPLAG, 2'd3};
            5'd21: return {4'd7, OP_LOOP, 2'd3};
            5'd22: return {4'd7, OP_RESIDUE, 2'd3};
            5'd23: return {4'd7, OP_THRESH, 2'd0};
            5'd24: return {4'd7, OP_FINE, 2'd1};
            5'd25: return {4'd7, OP_THRESH, 2'd0};
            5'd26: return {4'd7, OP_CHECK, 2'd0};
            5'd27: return {4'd8, OP_TRAINED, 2'd0};
            default: return {STEP_FAILED, OP_FAILED, 2'd0};
        endcase
    endfunction

    // sign-sign steps of 4, 2 and 1 four times each, then 2 twice and 1 ten times
    function automatic logic [2:0] loop_step(input logic second, input logic [4:0] iteration);
        if (!second)
            return iteration < 5'd4 ? 3'd4 : iteration < 5'd8 ? 3'd2 : 3'd1;
        return iteration < 5'd2 ? 3'd2 : 3'd1;
    endfunction

    function automatic logic [15:0] magnitude(input logic [15:0] value);
        return value[15] ? -value : value;
    endfunction

    function automatic logic [7:0] clamp_threshold(input logic signed [9:0] value);
        return value > 10'sd127 ? 8'sd127 : value < -10'sd127 ? -8'sd127 : value[7:0];
    endfunction

    function automatic logic [5:0] clamp_tap(input logic signed [7:0] value);
        return value > 8'sd31 ? 6'sd31 : value < -8'sd31 ? -6'sd31 : value[5:0];
    endfunction

    function automatic logic [5:0] clamp_weight(input logic signed [7:0] value);
        return value > 8'sd63 ? 6'd63 : value < 8'sd0 ? 6'd0 : value[5:0];
    endfunction

    function automatic logic [6:0] clamp_delay(input logic signed [8:0] value);
        return value > 9'sd127 ? 7'd127 : value < 9'sd0 ? 7'd0 : value[6:0];
    endfunction

    // hit count that marks a level median in 256 decisions, the levels splitting them 1/8, 3/8, 5/8, 7/8
    function automatic logic [15:0] median_target(input logic upper, input int level);
        return 16'(32 * (7 - 2 * level - (upper ? 2 : 0)));
    endfunction

    logic [4:0]  pc;
    logic [3:0]  op;
    logic [1:0]  arg;
    logic [3:0]  sub;
    logic [15:0] state_timer;

    logic        measuring;
    logic [4:0]  guard;
    logic [9:0]  left;
    logic        keep;

    logic signed [5:0] tap [0:3];
    logic signed [7:0] thr [0:5];
    logic signed [7:0] median_low [0:5];
    logic signed [7:0] median_high [0:5];
    logic [7:0]  search [0:5];
    logic [1:0]  thr_mode;

    logic [4:0]  iteration;
    logic [2:0]  bit_index;
    logic        upper;
    logic [2:0]  group;
    logic [1:0]  tap_index;
    logic [3:0]  scan;
    logic [6:0]  code;
    logic [6:0]  best_code;
    logic [15:0] best_errors;
    logic        in_run, run_at_end, have_window;
    logic [6:0]  run_start, run_last;
    logic [6:0]  best_distance;
    logic [6:0]  origin, local_first, local_last, scan_last, run_end, run_centre, run_distance, edge_low, edge_high;
    logic [5:0]  eye_half;

    logic [5:0]  start_weight;
    logic signed [5:0] start_tap;
    logic [15:0] largest;
    logic [5:0]  largest_lag;
    logic        largest_sign;
    logic        found;
    logic [1:0]  attempt;
    logic [5:0]  cursor;
    logic        weight_sign;
    logic [2:0]  lag_of [0:1][0:3];
    logic        sign_of [0:1][0:3];
    logic        held [0:1][0:3];
    logic [15:0] residue [0:1];
    logic [15:0] sum;
    logic [5:0]  half_weight [0:1];
    logic [9:0]  weight_sum;
    logic signed [9:0] tap_sum [0:3];
    logic [5:0]  weight_next;
    logic signed [5:0] tap_next [0:3];
    logic [1:0]  unusable, crowded;
    logic [7:0]  end_cause;
    logic signed [5:0] half_tap [0:1][0:3];

    logic [15:0] track_timer;
    logic        pending;
    logic [2:0]  probe_slicer;
    logic [15:0] errors_before;
    logic [5:0]  quiet;
    logic [5:0]  window_weight;
    logic signed [5:0] window_tap [0:3];
    logic signed [7:0] window_thr [0:5];
    logic signed [7:0] window_low, window_high;
    logic [6:0]  window_delay;
    logic        in_window;

    logic [15:0] selected;
    logic [5:0][7:0] kept;
    logic        medians_at_end, taps_at_end, thresholds_at_end, window_at_end, hold;
    logic        on_cursor, share, restart_pair, crowding;
    logic        last_code, run_closes;
    logic [6:0]  placed, centre, moved;
    logic [2:0]  size;
    logic [7:0]  corr_negative, corr_zero, corr_large;
    logic [7:0]  claimed;
    logic signed [5:0] first_tap;
    logic [127:0] corr_flat;

    assign corr_flat = corr;
    logic [6:0]  probe_distance;

    always_comb begin
        {step, op, arg} = program_entry(pc);
        if (op == OP_TRAINED && in_window)
            step = STEP_WINDOW;
        if (failure != 8'd0)
            step = STEP_FAILED;
    end

    assign selected = corr[scan[2:0]];

    function automatic logic [6:0] from_mid(input logic [6:0] code);
        return code >= 7'd64 ? code - 7'd64 : 7'd64 - code;
    endfunction

    // successive approximation, the trial bit stays where the slicer hits more often than the median's share
    always_comb
        for (int s = 0; s < 6; s++)
            kept[s] = hits[s] > median_target(upper, s % 3) ? search[s] : search[s] & ~(8'd1 << bit_index);

    always_comb begin
        medians_at_end = 1'b0;
        thresholds_at_end = 1'b0;
        for (int s = 0; s < 6; s++) begin
            if (median_low[s] <= -8'sd127 || median_low[s] == 8'sd127 || median_high[s] <= -8'sd127
                    || median_high[s] == 8'sd127)
                medians_at_end = 1'b1;
            if (thr[s] == 8'sd127 || thr[s] == -8'sd127)
                thresholds_at_end = 1'b1;
        end
        taps_at_end = 1'b0;
        crowding = weight < HEADROOM || weight > 6'd63 - HEADROOM;
        for (int j = 0; j < 4; j++) begin
            if (tap[j] == 6'sd31 || tap[j] == -6'sd31)
                taps_at_end = 1'b1;
            if (tap[j] > $signed(6'd31 - HEADROOM) || tap[j] < -$signed(6'd31 - HEADROOM))
                crowding = 1'b1;
        end

        // lags taken by the weight and the lower free taps
        claimed = 8'b0000_0010;
        for (int j = 0; j < 3; j++)
            if (2'(j) < tap_index && !held[arg[0]][j])
                claimed[lag_of[arg[0]][j]] = 1'b1;

        // a tap is held at zero when it barely moves anything, when its largest move on a free lag is under half
        // its largest, or when that lag is more than one symbol from where the FIR puts it
        hold = largest < TAP_FLOOR || sum < (largest >> 1) || lag_of[arg[0]][tap_index] < 3'(tap_index)
               || lag_of[arg[0]][tap_index] > 3'(tap_index) + 3'd2;
        first_tap = arg[1] ? half_tap[arg[0]][0] : tap[0];
        share = arg == 2'd3 && tap_index == 2'd0 && on_cursor && largest >= TAP_FLOOR && sum < (largest >> 1);
        restart_pair = op == OP_LOOP && arg[1] && !held[arg[0]][0] && lag_of[arg[0]][0] == 3'd1;

        placed = clamp_delay(9'(best_code) + 9'($signed(coarse_skew)));
        centre = 7'((8'(run_start) + 8'(run_last)) >> 1);
        size = loop_step(arg[1], iteration);
    end

    always_comb begin
        weight_next = corr_zero[1] ? weight
                    : clamp_weight((corr_negative[1] ^ weight_sign) ? 8'(weight) + 8'(size) : 8'(weight) - 8'(size));
        for (int j = 0; j < 4; j++)
            tap_next[j] = held[half][j] || corr_zero[lag_of[half][j]] ? tap[j]
                        : clamp_tap((corr_negative[lag_of[half][j]] ^ sign_of[half][j]) ? 8'(tap[j]) + 8'(size)
                                                                                     : 8'(tap[j]) - 8'(size));
    end

    always_comb begin
        local_first = delay > 7'(LOCAL_REACH) ? delay - 7'(LOCAL_REACH) : 7'd0;
        local_last = origin < 7'(126 - LOCAL_REACH) ? origin + 7'(LOCAL_REACH) : 7'd126;
        scan_last = arg[0] ? local_last : 7'd126;
        last_code = code == scan_last;
        run_end = window_errors == 16'd0 ? code : run_last;
        run_centre = 7'((8'(run_start) + 8'(run_end)) >> 1);
        run_distance = !arg[0] ? from_mid(run_centre) : run_centre >= origin ? run_centre - origin : origin - run_centre;
        run_closes = in_run && (window_errors != 16'd0 || last_code);
        moved = errors_before < window_errors ? window_delay - 7'd1
              : window_errors < errors_before ? window_delay + 7'd1 : window_delay;
        window_at_end = weight == 6'd0 || weight == 6'd63 || moved == 7'd0 || moved == 7'd127 || taps_at_end
                        || thresholds_at_end;
    end

    always_comb
        for (int k = 0; k < 8; k++) begin
            corr_negative[k] = corr_flat[16 * k + 15];
            corr_zero[k] = corr_flat[16 * k +: 16] == 16'd0;
            corr_large[k] = magnitude(corr_flat[16 * k +: 16]) > TRACK_DEAD_BAND;
        end
    assign probe_distance = 7'(eye_half) + 7'd2;

    task automatic measure(input logic [9:0] length, input logic keep_counts);
        measuring <= 1'b1;
        guard <= 5'(GUARD);
        left <= length;
        keep <= keep_counts;
    endtask

    task automatic advance;
        pc <= pc + 5'd1;
        sub <= '0;
        state_timer <= '0;
    endtask

    task automatic fail(input logic [7:0] cause);
        failure <= cause | 8'(step);
        pc <= 5'd31;
    endtask

    always_ff @(posedge clk1g or negedge rst_n)
        if (!rst_n) begin
            pc <= '0;
            sub <= '0;
            state_timer <= '0;
            measuring <= 1'b0;
            guard <= '0;
            left <= '0;
            keep <= 1'b0;
            measure_subtract <= 1'b0;
            weight <= 6'd32;
            half <= 1'b0;
            delay <= 7'd64;
            lag_select <= '0;
            thr_mode <= THR_DATA;
            tx_prbs15 <= 1'b0;
            for (int j = 0; j < 4; j++) begin
                tap[j] <= '0;
                window_tap[j] <= '0;
                tap_sum[j] <= '0;
            end
            for (int s = 0; s < 6; s++) begin
                thr[s] <= (s % 3 == 0) ? -8'sd45 : (s % 3 == 1) ? 8'sd0 : 8'sd45;
                median_low[s] <= '0;
                median_high[s] <= '0;
                search[s] <= '0;
                window_thr[s] <= '0;
            end
            for (int h = 0; h < 2; h++) begin
                residue[h] <= '0;
                half_weight[h] <= 6'd32;
                for (int j = 0; j < 4; j++)
                    half_tap[h][j] <= '0;
                for (int j = 0; j < 4; j++) begin
                    lag_of[h][j] <= 3'd2 + 3'(j);
                    sign_of[h][j] <= 1'b0;
                    held[h][j] <= 1'b1;
                end
            end
            iteration <= '0;
            bit_index <= '0;
            upper <= 1'b0;
            group <= '0;
            tap_index <= '0;
            scan <= '0;
            code <= '0;
            best_code <= '0;
            best_errors <= '0;
            in_run <= 1'b0;
            run_at_end <= 1'b0;
            have_window <= 1'b0;
            run_start <= '0;
            run_last <= '0;
            best_distance <= '0;
            eye_half <= '0;
            start_weight <= '0;
            start_tap <= '0;
            largest <= '0;
            largest_lag <= '0;
            largest_sign <= 1'b0;
            on_cursor <= 1'b0;
            found <= 1'b0;
            attempt <= '0;
            cursor <= 6'd1;
            weight_sign <= 1'b0;
            sum <= '0;
            origin <= '0;
            edge_low <= '0;
            edge_high <= '0;
            weight_sum <= '0;
            unusable <= '0;
            crowded <= '0;
            end_cause <= '0;
            track_timer <= '0;
            pending <= 1'b0;
            probe_slicer <= '0;
            errors_before <= '0;
            quiet <= '0;
            window_weight <= '0;
            window_low <= '0;
            window_high <= '0;
            window_delay <= '0;
            in_window <= 1'b0;
            failure <= '0;
            request_out <= 1'b0;
            acknowledge_out <= 1'b0;
            window_timeout <= 1'b0;
            window_restore <= 1'b0;
            windows_done <= '0;
        end else begin
            window_timeout <= 1'b0;
            window_restore <= 1'b0;

            if (restart) begin
                pc <= '0;
                sub <= '0;
                state_timer <= '0;
                measuring <= 1'b0;
                failure <= '0;
                weight <= 6'd32;
                half <= 1'b0;
                delay <= 7'd64;
                thr_mode <= THR_DATA;
                in_window <= 1'b0;
                request_out <= 1'b0;
                acknowledge_out <= 1'b0;
                pending <= 1'b0;
                for (int j = 0; j < 4; j++)
                    tap[j] <= '0;
                for (int s = 0; s < 6; s++)
                    thr[s] <= (s % 3 == 0) ? -8'sd45 : (s % 3 == 1) ? 8'sd0 : 8'sd45;
            end else if (retrain && pc > 5'd3 && failure == 8'd0) begin
                pc <= 5'd3;
                sub <= '0;
                state_timer <= '0;
                measuring <= 1'b0;
                thr_mode <= THR_DATA;
                in_window <= 1'b0;
                request_out <= 1'b0;
                acknowledge_out <= 1'b0;
            end else if (op != OP_TRAINED && op != OP_FAILED && op != OP_LEADER && op != OP_ACTIVITY
                         && state_timer == 16'(STATE_LIMIT)) begin
                measuring <= 1'b0;
                fail(FAIL_TIMEOUT);
            end else if (measuring) begin
                if (op != OP_TRAINED)
                    state_timer <= state_timer + 16'd1;
                if (guard != 5'd0)
                    guard <= guard - 5'd1;
                else if (left != 10'd0)
                    left <= left - 10'd1;
                else
                    measuring <= 1'b0;
            end else begin
                if (op != OP_TRAINED && op != OP_FAILED)
                    state_timer <= state_timer + 16'd1;

                case (op)

                    OP_SETTLE: begin
                        tx_prbs15 <= follower ? 1'b0 : 1'b1;
                        if (state_timer == 16'(SETTLE_CYCLES))
                            advance();
                    end

                    OP_LEADER:
                        if (!follower || far_trained) begin
                            tx_prbs15 <= 1'b1;
                            advance();
                        end else if (state_timer == 16'(LEADER_LIMIT))
                            fail(FAIL_TIMEOUT);

                    // inbound activity on the outer slicers of both phases
                    OP_ACTIVITY:
                        if (sub == 4'd0) begin
                            thr_mode <= THR_DATA;
                            measure(W_ACTIVITY, 1'b0);
                            sub <= 4'd1;
                        end else if (hits[2] >= 16'd32 && hits[2] <= 16'd224 && hits[5] >= 16'd32
                                     && hits[5] <= 16'd224 && hits[0] >= 16'd288 && hits[0] <= 16'd480
                                     && hits[3] >= 16'd288 && hits[3] <= 16'd480)
                            advance();
                        else if (state_timer >= 16'(ACTIVITY_LIMIT))
                            fail(FAIL_TIMEOUT);
                        else
                            sub <= 4'd0;

                    // successive approximation of both level medians of every slicer
                    OP_THRESH:
                        case (sub)
                            4'd0: begin
                                thr_mode <= THR_SEARCH;
                                upper <= 1'b0;
                                bit_index <= 3'd7;
                                for (int s = 0; s < 6; s++)
                                    search[s] <= 8'h80;
                                measure(W_THRESH, 1'b0);
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                for (int s = 0; s < 6; s++)
                                    if (bit_index != 3'd0)
                                        search[s] <= kept[s] | (8'd1 << (bit_index - 3'd1));
                                    else if (!upper) begin
                                        median_low[s] <= kept[s] ^ 8'h80;
                                        search[s] <= 8'h80;
                                    end else
                                        median_high[s] <= kept[s] ^ 8'h80;
                                if (bit_index != 3'd0) begin
                                    bit_index <= bit_index - 3'd1;
                                    measure(W_THRESH, 1'b0);
                                end else if (!upper) begin
                                    upper <= 1'b1;
                                    bit_index <= 3'd7;
                                    measure(W_THRESH, 1'b0);
                                end else
                                    sub <= 4'd2;
                            end
                            default: begin
                                thr_mode <= THR_DATA;
                                for (int s = 0; s < 6; s++)
                                    thr[s] <= 8'((10'(median_low[s]) + 10'(median_high[s])) >>> 1);
                                if (medians_at_end)
                                    fail(FAIL_THRESHOLD);
                                else
                                    advance();
                            end
                        endcase

                    // fewest errors in steps of 4 codes, then the run at the fewest that is centred nearest mid-range
                    OP_COARSE:
                        case (sub)
                            4'd0: begin
                                thr_mode <= THR_DATA;
                                code <= '0;
                                delay <= '0;
                                best_errors <= 16'hffff;
                                in_run <= 1'b0;
                                have_window <= 1'b0;
                                measure(W_ERRORS, 1'b0);
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                if (window_errors < best_errors) begin
                                    best_errors <= window_errors;
                                    in_run <= 1'b1;
                                    run_start <= code;
                                    run_last <= code;
                                    have_window <= 1'b0;
                                end else if (window_errors == best_errors) begin
                                    if (!in_run)
                                        run_start <= code;
                                    in_run <= 1'b1;
                                    run_last <= code;
                                end else if (in_run) begin
                                    in_run <= 1'b0;
                                    if (!have_window || from_mid(centre) < best_distance) begin
                                        have_window <= 1'b1;
                                        best_code <= centre;
                                        best_distance <= from_mid(centre);
                                    end
                                end
                                if (code != 7'd124) begin
                                    code <= code + 7'd4;
                                    delay <= code + 7'd4;
                                    measure(W_ERRORS, 1'b0);
                                end else
                                    sub <= 4'd2;
                            end
                            4'd2: begin
                                if (in_run && (!have_window || from_mid(centre) < best_distance))
                                    best_code <= centre;
                                sub <= 4'd3;
                            end
                            default: begin
                                delay <= placed;
                                if (placed == 7'd0 || placed == 7'd127)
                                    fail(FAIL_DELAY);
                                else
                                    advance();
                            end
                        endcase

                    // Error-free windows in steps of 2 codes, the one centred nearest mid-range wins. The local search
                    // steps by one code about the current delay, takes the window centred nearest it, and moves each
                    // end inward until 256 cycles pass without a flag, because a 16-cycle window reads the slow side
                    // of an eye as clean for a code or two too far.
                    OP_FINE:
                        if (sub == 4'd0) begin
                            thr_mode <= THR_DATA;
                            origin <= delay;
                            code <= arg[0] ? local_first : 7'd0;
                            delay <= arg[0] ? local_first : 7'd0;
                            in_run <= 1'b0;
                            have_window <= 1'b0;
                            measure(W_ERRORS, 1'b0);
                            sub <= 4'd1;
                        end else if (sub == 4'd1) begin
                            if (window_errors == 16'd0 && !in_run) begin
                                in_run <= 1'b1;
                                run_start <= code;
                                run_at_end <= code == 7'd0;
                            end
                            if (window_errors == 16'd0)
                                run_last <= code;
                            if (run_closes) begin
                                in_run <= 1'b0;
                                if ((arg[0] || !run_at_end && !(last_code && window_errors == 16'd0))
                                        && run_end - run_start >= 7'd4 && (!have_window || run_distance < best_distance)) begin
                                    have_window <= 1'b1;
                                    best_code <= run_centre;
                                    best_distance <= run_distance;
                                    eye_half <= 6'((run_end - run_start) >> 1);
                                    edge_low <= run_start;
                                    edge_high <= run_end;
                                end
                            end
                            if (!last_code) begin
                                code <= code + (arg[0] ? 7'd1 : 7'd2);
                                delay <= code + (arg[0] ? 7'd1 : 7'd2);
                                measure(W_ERRORS, 1'b0);
                            end else
                                sub <= 4'd2;
                        end else if (sub == 4'd2) begin
                            if (!have_window)
                                fail(FAIL_WINDOW);
                            else if (!arg[0]) begin
                                delay <= best_code;
                                advance();
                            end else begin
                                delay <= edge_low;
                                measure(W_EDGE, 1'b0);
                                sub <= 4'd3;
                            end
                        end else if (sub == 4'd3) begin
                            if (window_errors != 16'd0 && edge_low != edge_high) begin
                                edge_low <= edge_low + 7'd1;
                                delay <= edge_low + 7'd1;
                            end else begin
                                delay <= edge_high;
                                sub <= 4'd4;
                            end
                            measure(W_EDGE, 1'b0);
                        end else if (window_errors != 16'd0 && edge_high != edge_low) begin
                            edge_high <= edge_high - 7'd1;
                            delay <= edge_high - 7'd1;
                            measure(W_EDGE, 1'b0);
                        end else begin
                            delay <= 7'((8'(edge_low) + 8'(edge_high)) >> 1);
                            advance();
                        end

                    // the weight stepped by 8 codes each way, and the earliest lag that moves by half the largest move
                    OP_CURSOR:
                        case (sub)
                            4'd0: begin
                                thr_mode <= THR_PARK;
                                tx_prbs15 <= 1'b1;
                                start_weight <= weight;
                                if (state_timer == 16'd0)
                                    attempt <= '0;
                                group <= '0;
                                largest <= '0;
                                found <= 1'b0;
                                lag_select <= !arg[0] ? 6'd1 : cursor > 6'd4 ? cursor - 6'd4 : 6'd1;
                                weight <= clamp_weight(8'(weight) + 8'sd8);
                                measure_subtract <= 1'b0;
                                measure(arg[0] ? W_REFINE : W_SCAN, 1'b0);
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                weight <= clamp_weight(8'(start_weight) - 8'sd8);
                                measure_subtract <= 1'b1;
                                measure(arg[0] ? W_REFINE : W_SCAN, 1'b1);
                                scan <= '0;
                                sub <= 4'd2;
                            end
                            4'd2: begin
                                if (magnitude(selected) > largest) begin
                                    largest <= magnitude(selected);
                                    largest_lag <= lag_select + 6'(scan[2:0]);
                                    largest_sign <= selected[15];
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7) begin
                                    measure_subtract <= 1'b0;
                                    weight <= clamp_weight(8'(start_weight) + 8'sd8);
                                    if (arg[0]) begin
                                        scan <= '0;
                                        sub <= 4'd5;
                                    end else if (group != 3'd5) begin
                                        group <= group + 3'd1;
                                        lag_select <= lag_select + 6'd8;
                                        measure(W_SCAN, 1'b0);
                                        sub <= 4'd1;
                                    end else
                                        sub <= 4'd3;
                                end
                            end
                            4'd3: begin
                                lag_select <= largest_lag > 6'd8 ? largest_lag - 6'd7 : 6'd1;
                                measure(W_REFINE, 1'b0);
                                sub <= 4'd4;
                            end
                            4'd4: begin
                                weight <= clamp_weight(8'(start_weight) - 8'sd8);
                                measure_subtract <= 1'b1;
                                measure(W_REFINE, 1'b1);
                                scan <= '0;
                                largest <= '0;
                                sub <= 4'd7;
                            end
                            4'd7: begin
                                if (magnitude(selected) > largest) begin
                                    largest <= magnitude(selected);
                                    largest_sign <= selected[15];
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7) begin
                                    scan <= '0;
                                    sub <= 4'd5;
                                end
                            end
                            // only a move of the largest move's sign counts, which halves the chance of picking noise
                            4'd5: begin
                                if (!found && selected[15] == largest_sign && magnitude(selected) >= (largest >> 1)) begin
                                    found <= 1'b1;
                                    cursor <= lag_select + 6'(scan[2:0]);
                                    weight_sign <= selected[15];
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7)
                                    sub <= 4'd6;
                            end
                            default: begin
                                measure_subtract <= 1'b0;
                                weight <= start_weight;
                                if (!found) begin
                                    cursor <= largest_lag;
                                    weight_sign <= largest_sign;
                                end
                                // nothing moved, so try again from near either end of the weight range
                                if (largest < CURSOR_FLOOR && !arg[0] && attempt != 2'd2) begin
                                    attempt <= attempt + 2'd1;
                                    weight <= attempt == 2'd0 ? 6'd56 : 6'd8;
                                    sub <= 4'd0;
                                end else if (largest < CURSOR_FLOOR)
                                    fail(FAIL_CURSOR);
                                else
                                    advance();
                            end
                        endcase

                    // Each tap stepped by +8 and -8 at this half setting. The second pass starts from the codes
                    // that this setting reached in the first, because the other setting's taps carry different
                    // shares of the echo.
                    OP_TAPLAG:
                        if (force_half && forced_half != arg[0])
                            advance();
                        else case (sub)
                            4'd0: begin
                                thr_mode <= THR_PARK;
                                tx_prbs15 <= 1'b1;
                                half <= arg[0];
                                lag_select <= cursor - 6'd1;
                                tap_index <= '0;
                                if (arg[1]) begin
                                    weight <= half_weight[arg[0]];
                                    for (int j = 1; j < 4; j++)
                                        tap[j] <= half_tap[arg[0]][j];
                                end
                                start_tap <= first_tap;
                                tap[0] <= clamp_tap(8'(first_tap) + 8'sd8);
                                measure_subtract <= 1'b0;
                                measure(W_TAP, 1'b0);
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                tap[tap_index] <= clamp_tap(8'(start_tap) - 8'sd8);
                                measure_subtract <= 1'b1;
                                measure(W_TAP, 1'b1);
                                scan <= '0;
                                largest <= '0;
                                sub <= 4'd2;
                            end
                            4'd2: begin
                                if (magnitude(selected) > largest) begin
                                    largest <= magnitude(selected);
                                    largest_sign <= selected[15];
                                    on_cursor <= scan == 4'd1;
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7) begin
                                    scan <= '0;
                                    sum <= '0;
                                    sub <= 4'd3;
                                end
                            end
                            // A tap takes the lag of its own largest move among those that the weight and the lower
                            // free taps leave. With the select on, a tap's pulse straddles two lags and the earlier
                            // side is often the weaker, so the weight's earliest-lag rule would put two taps on one lag.
                            4'd3: begin
                                if (!claimed[scan[2:0]] && selected[15] == largest_sign && magnitude(selected) > sum) begin
                                    sum <= magnitude(selected);
                                    lag_of[arg[0]][tap_index] <= scan[2:0];
                                    sign_of[arg[0]][tap_index] <= selected[15];
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7)
                                    sub <= 4'd4;
                            end
                            // In the second pass with the select on, a tap 0 whose pulse still sits on the cursor's lag
                            // shares that lag with the weight instead of being held. Its pulse is half a UI later than
                            // the weight's and follows the echo's edge there. With the select off it follows the
                            // weight's own pulse and stays held.
                            default: begin
                                held[arg[0]][tap_index] <= hold && !share;
                                if (share) begin
                                    lag_of[arg[0]][0] <= 3'd1;
                                    sign_of[arg[0]][0] <= largest_sign;
                                end
                                tap[tap_index] <= hold ? 6'sd0 : start_tap;
                                measure_subtract <= 1'b0;
                                if (tap_index != 2'd3) begin
                                    tap_index <= tap_index + 2'd1;
                                    start_tap <= tap[tap_index + 2'd1];
                                    tap[tap_index + 2'd1] <= clamp_tap(8'(tap[tap_index + 2'd1]) + 8'sd8);
                                    measure(W_TAP, 1'b0);
                                    sub <= 4'd1;
                                end else
                                    advance();
                            end
                        endcase

                    // sign-sign updates of the weight and the free taps
                    OP_LOOP:
                        if (force_half && forced_half != arg[0])
                            advance();
                        else if (sub == 4'd0) begin
                            thr_mode <= THR_PARK;
                            tx_prbs15 <= 1'b1;
                            half <= arg[0];
                            lag_select <= cursor - 6'd1;
                            iteration <= '0;
                            window_weight <= weight;
                            for (int j = 0; j < 4; j++)
                                window_tap[j] <= tap[j];
                            if (!arg[0])
                                unusable <= 2'b00;

                            // a weight and tap 0 that share the cursor start from the reset weight and zero, so
                            // that their equal steps split the cursor's echo between them
                            if (restart_pair) begin
                                weight <= 6'd32;
                                tap[0] <= '0;
                            end
                            measure(W_LOOP, 1'b0);
                            sub <= 4'd1;
                        end else if (sub == 4'd1) begin
                            weight <= weight_next;
                            for (int j = 0; j < 4; j++)
                                tap[j] <= tap_next[j];

                            // The second pass ends on the mean of its last eight codes. Its steps of one code are
                            // measured over 512 cycles, because the eye on a long route closes by several
                            // millivolts for each code that a loop leaves off its null.
                            if (iteration >= 5'd4) begin
                                weight_sum <= weight_sum + 10'(weight_next);
                                for (int j = 0; j < 4; j++)
                                    tap_sum[j] <= tap_sum[j] + 10'(tap_next[j]);
                            end else begin
                                weight_sum <= '0;
                                for (int j = 0; j < 4; j++)
                                    tap_sum[j] <= '0;
                            end

                            iteration <= iteration + 5'd1;
                            if (iteration != 5'd11)
                                measure(arg[1] && iteration != 5'd0 ? W_REFINE : W_LOOP, 1'b0);
                            else
                                sub <= 4'd2;
                        end else if (sub == 4'd2) begin
                            if (arg[1]) begin
                                weight <= 6'((weight_sum + 10'd4) >> 3);
                                for (int j = 0; j < 4; j++)
                                    tap[j] <= 6'((tap_sum[j] + 10'sd4) >>> 3);
                            end
                            sub <= 4'd3;
                        // a half setting that drives a code to its end is dropped and gets its starting codes
                        // back. It fails bring-up only when forced or when the other half is dropped too.
                        end else if (weight == 6'd0 || weight == 6'd63 || taps_at_end) begin
                            end_cause <= (weight == 6'd0 || weight == 6'd63) ? FAIL_WEIGHT : FAIL_TAP;
                            if (force_half)
                                fail((weight == 6'd0 || weight == 6'd63) ? FAIL_WEIGHT : FAIL_TAP);
                            else begin
                                unusable[half] <= 1'b1;
                                weight <= window_weight;
                                half_weight[half] <= window_weight;
                                for (int j = 0; j < 4; j++) begin
                                    tap[j] <= window_tap[j];
                                    half_tap[half][j] <= window_tap[j];
                                end
                                advance();
                            end
                        end else begin
                            crowded[half] <= crowding;
                            half_weight[half] <= weight;
                            for (int j = 0; j < 4; j++)
                                half_tap[half][j] <= tap[j];
                            advance();
                        end

                    // Residue at the trained codes, the cleaner half setting is kept. A setting with a code within
                    // HEADROOM of its end loses to one without, since tracking would soon drive that code to the end.
                    OP_RESIDUE:
                        if (force_half)
                            advance();
                        else case (sub)
                            4'd0: begin
                                thr_mode <= THR_PARK;
                                half <= arg[0];
                                lag_select <= cursor - 6'd1;
                                measure(arg[1] ? W_REFINE : W_RESIDUE, 1'b0);
                                scan <= '0;
                                sum <= '0;
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                sum <= 17'(sum) + 17'(magnitude(selected)) > 17'h0ffff ? 16'hffff
                                                                                     : sum + magnitude(selected);
                                scan <= scan + 4'd1;
                                if (scan == 4'd7)
                                    sub <= 4'd2;
                            end
                            default: begin
                                residue[arg[0]] <= sum;
                                if (!arg[0])
                                    advance();
                                else if (unusable == 2'b11)
                                    fail(end_cause);
                                else begin
                                    if (unusable[1] || !unusable[0] && (crowded[1] && !crowded[0]
                                                                         || crowded[0] == crowded[1] && residue[0] <= sum)) begin
                                        half <= 1'b0;
                                        weight <= half_weight[0];
                                        for (int j = 0; j < 4; j++)
                                            tap[j] <= half_tap[0][j];
                                    end
                                    advance();
                                end
                            end
                        endcase

                    OP_CHECK:
                        if (sub == 4'd0) begin
                            thr_mode <= THR_DATA;
                            tx_prbs15 <= 1'b0;
                            measure(W_CHECK, 1'b0);
                            sub <= 4'd1;
                        end else if (window_errors != 16'd0)
                            fail(FAIL_CHECK);
                        else
                            advance();

                    OP_TRAINED:
                        if (!in_window) begin
                            thr_mode <= THR_DATA;
                            tx_prbs15 <= 1'b0;
                            acknowledge_out <= far_request;
                            if (track_now)
                                pending <= 1'b1;
                            if (track_enable && track_timer != 16'hffff)
                                track_timer <= track_timer + 16'd1;
                            if (far_request || acknowledge_out)
                                quiet <= 6'(QUIET_CYCLES);
                            else if (quiet != 6'd0)
                                quiet <= quiet - 6'd1;
                            if (!far_request && !acknowledge_out && quiet == 6'd0 && far_trained
                                    && (pending || track_now || (track_enable && track_timer >= track_interval))) begin
                                in_window <= 1'b1;
                                request_out <= 1'b1;
                                pending <= 1'b0;
                                track_timer <= '0;
                                sub <= 4'd0;
                                state_timer <= '0;
                                window_weight <= weight;
                                window_delay <= delay;
                                for (int j = 0; j < 4; j++)
                                    window_tap[j] <= tap[j];
                                for (int s = 0; s < 6; s++)
                                    window_thr[s] <= thr[s];
                                window_low <= median_low[probe_slicer];
                                window_high <= median_high[probe_slicer];
                            end
                        end else begin
                            state_timer <= state_timer + 16'd1;
                            quiet <= 6'(QUIET_CYCLES);
                            case (sub)
                                // wait for the far end's acknowledge, a follower yields to the leader
                                4'd0:
                                    if (far_acknowledge) begin
                                        thr_mode <= THR_PARK;
                                        tx_prbs15 <= 1'b1;
                                        lag_select <= cursor - 6'd1;
                                        measure(W_TRACK, 1'b0);
                                        sub <= 4'd1;
                                    end else if (follower && far_request) begin
                                        request_out <= 1'b0;
                                        in_window <= 1'b0;
                                        pending <= 1'b1;
                                    end else if (state_timer >= 16'(REQUEST_LIMIT)) begin
                                        request_out <= 1'b0;
                                        in_window <= 1'b0;
                                        window_timeout <= 1'b1;
                                    end
                                4'd1: begin
                                    // a window moves a code only for a correlation past the dead band, so that
                                    // codes at their null do not random-walk from window to window
                                    if (corr_large[1])
                                        weight <= clamp_weight((corr_negative[1] ^ weight_sign) ? 8'(weight) + 8'd1
                                                                                               : 8'(weight) - 8'd1);
                                    for (int j = 0; j < 4; j++)
                                        if (!held[half][j] && corr_large[lag_of[half][j]])
                                            tap[j] <= clamp_tap((corr_negative[lag_of[half][j]] ^ sign_of[half][j])
                                                                ? 8'(tap[j]) + 8'd1 : 8'(tap[j]) - 8'd1);
                                    thr_mode <= THR_PROBE;
                                    upper <= 1'b0;
                                    measure(W_THRESH, 1'b0);
                                    sub <= 4'd2;
                                end
                                4'd2: begin
                                    if (hits[probe_slicer] > median_target(upper, probe_slicer >= 3'd3 ? 32'(probe_slicer) - 3 : 32'(probe_slicer))) begin
                                        if (!upper) window_low <= clamp_threshold(10'(window_low) + 10'sd1);
                                        else window_high <= clamp_threshold(10'(window_high) + 10'sd1);
                                    end else begin
                                        if (!upper) window_low <= clamp_threshold(10'(window_low) - 10'sd1);
                                        else window_high <= clamp_threshold(10'(window_high) - 10'sd1);
                                    end
                                    if (!upper) begin
                                        upper <= 1'b1;
                                        measure(W_THRESH, 1'b0);
                                    end else begin
                                        thr_mode <= THR_DATA;
                                        tx_prbs15 <= 1'b0;
                                        delay <= clamp_delay(9'(window_delay) - 9'(probe_distance));
                                        measure(W_ERRORS, 1'b0);
                                        sub <= 4'd3;
                                    end
                                end
                                4'd3: begin
                                    median_low[probe_slicer] <= window_low;
                                    median_high[probe_slicer] <= window_high;
                                    thr[probe_slicer] <= 8'((10'(window_low) + 10'(window_high)) >>> 1);
                                    errors_before <= window_errors;
                                    delay <= clamp_delay(9'(window_delay) + 9'(probe_distance));
                                    measure(W_ERRORS, 1'b0);
                                    sub <= 4'd4;
                                end
                                default: begin
                                    if (window_at_end) begin
                                        window_restore <= 1'b1;
                                        weight <= window_weight;
                                        delay <= window_delay;
                                        for (int j = 0; j < 4; j++)
                                            tap[j] <= window_tap[j];
                                        for (int s = 0; s < 6; s++)
                                            thr[s] <= window_thr[s];
                                    end else
                                        delay <= moved;
                                    probe_slicer <= probe_slicer == 3'd5 ? 3'd0 : probe_slicer + 3'd1;
                                    windows_done <= windows_done + 16'd1;
                                    request_out <= 1'b0;
                                    in_window <= 1'b0;
                                end
                            endcase
                        end

                    default: ;
                endcase
            end
        end

    // outputs
    always_comb begin
        for (int j = 0; j < 4; j++)
            taps_sm[j] = tap[j][5] ? {1'b1, 5'(-tap[j])} : {1'b0, 5'(tap[j])};
        for (int s = 0; s < 6; s++) begin
            logic signed [7:0] value;
            case (thr_mode)
                THR_SEARCH: value = search[s] ^ 8'h80;
                THR_PARK: value = median_high[s];
                THR_PROBE: value = 3'(s) != probe_slicer ? median_high[s] : upper ? window_high : window_low;
                default: value = thr[s];
            endcase
            if (value == -8'sd128)
                value = -8'sd127;
            thr_sm[s] = value[7] ? {1'b1, 7'(-value)} : {1'b0, 7'(value)};
        end
    end

    assign measure_clear = measuring && guard != 5'd0 && !keep;
    assign measure_enable = measuring && guard == 5'd0 && left != 10'd0;
    assign count_hits = measure_enable && (op == OP_ACTIVITY || op == OP_THRESH || (op == OP_TRAINED && sub == 4'd2));
    assign count_lags = measure_enable && (op == OP_CURSOR || op == OP_TAPLAG || op == OP_LOOP || op == OP_RESIDUE
                                           || (op == OP_TRAINED && sub == 4'd1));
    assign check_prbs15 = far_prbs15;
    assign trained = op == OP_TRAINED && failure == 8'd0;
    assign trained_out = trained;
    assign rx_valid = trained && !in_window && !acknowledge_out && !far_request && quiet == 6'd0;
    assign cursor_lag = cursor;
    always_comb
        for (int j = 0; j < 4; j++)
            tap_lag[j] = lag_of[half][j];

endmodule
