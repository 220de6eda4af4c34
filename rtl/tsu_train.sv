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
    input  logic        weight_only,
    input  logic [2:0]  control_rp,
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
    output logic [2:0]  trim_rp,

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
                           OP_COARSE = 4'd4, OP_FINE = 4'd5, OP_CURSOR = 4'd6, OP_MOVES = 4'd7,
                           OP_LOOP = 4'd8, OP_RESIDUE = 4'd9, OP_CHECK = 4'd10, OP_TRAINED = 4'd11,
                           OP_WINDOW = 4'd12, OP_FAILED = 4'd13, OP_TRIM = 4'd14;

    localparam logic [3:0] STEP_FAILED = 4'd9, STEP_WINDOW = 4'd10;

    localparam logic [7:0] FAIL_TIMEOUT = 8'h10, FAIL_THRESHOLD = 8'h20, FAIL_WEIGHT = 8'h30,
                           FAIL_TAP = 8'h40, FAIL_DELAY = 8'h50, FAIL_CURSOR = 8'h60,
                           FAIL_WINDOW = 8'h70, FAIL_CHECK = 8'h80, FAIL_CONVERGE = 8'h90;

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
    localparam logic signed [8:0] MOVE_STEP = 9'sd8, TRIM_STEP = 9'sd2;
    // The lag scan steps the weight twice as far as the refine, because from the reset weight a short route's null
    // lies some 15 codes away. There 8 codes move the cursor's correlator no more than the far end's data does.
    localparam logic signed [7:0] SCAN_STEP = 8'sd16;

    // delay codes of a quarter and a half UI, iteration limits of the two loop passes
    localparam logic [6:0] QUARTER_UI = 7'd14, HALF_UI = 7'd28;
    localparam logic [5:0] FIRST_LIMIT = 6'd24, SECOND_LIMIT = 6'd40;
    localparam logic [3:0] SETTLE_STEPS = 4'd4, AVERAGE_STEPS = 4'd8;
    localparam logic [3:0] DITHER_MID = 4'd8;
    localparam logic [10:0] DITHER_SEED = 11'h7ff;

    localparam logic [1:0] THR_DATA = 2'd0, THR_SEARCH = 2'd1, THR_PARK = 2'd2, THR_PROBE = 2'd3;
    localparam logic [1:0] STILL = 2'd0, UP = 2'd1, DOWN = 2'd2;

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
            5'd7:  return {4'd5, OP_MOVES, 2'd0};
            5'd8:  return {4'd5, OP_LOOP, 2'd0};
            5'd9:  return {4'd5, OP_RESIDUE, 2'd0};
            5'd10: return {4'd5, OP_MOVES, 2'd1};
            5'd11: return {4'd5, OP_LOOP, 2'd1};
            5'd12: return {4'd5, OP_RESIDUE, 2'd1};
            5'd13: return {4'd6, OP_THRESH, 2'd0};
            5'd14: return {4'd6, OP_FINE, 2'd0};
            5'd15: return {4'd7, OP_THRESH, 2'd0};
            5'd16: return {4'd7, OP_CURSOR, 2'd1};
            5'd17: return {4'd7, OP_MOVES, 2'd2};
            5'd18: return {4'd7, OP_LOOP, 2'd2};
            5'd19: return {4'd7, OP_RESIDUE, 2'd2};
            5'd20: return {4'd7, OP_MOVES, 2'd3};
            5'd21: return {4'd7, OP_LOOP, 2'd3};
            5'd22: return {4'd7, OP_RESIDUE, 2'd3};
            5'd23: return {4'd7, OP_THRESH, 2'd0};
            5'd24: return {4'd7, OP_FINE, 2'd1};
            5'd25: return {4'd7, OP_THRESH, 2'd0};
            5'd26: return {4'd7, OP_CHECK, 2'd0};
            5'd27: return {4'd7, OP_TRIM, 2'd0};
            5'd28: return {4'd8, OP_TRAINED, 2'd0};
            default: return {STEP_FAILED, OP_FAILED, 2'd0};
        endcase
    endfunction

    function automatic logic [15:0] magnitude(input logic [15:0] value);
        return value[15] ? -value : value;
    endfunction

    // Sums over the eight lags of two 16-bit products reach 2^34 at most, so 36 bits hold them and their
    // magnitude fits in 35.
    function automatic logic [34:0] magnitude36(input logic signed [35:0] value);
        return value < 0 ? 35'(-value) : 35'(value);
    endfunction

    // magnitude in units of 4096, which keeps the comparisons below narrow
    function automatic logic [22:0] coarse_magnitude(input logic signed [35:0] value);
        logic [34:0] size;
        size = magnitude36(value);
        return size[34:12];
    endfunction

    function automatic logic [1:0] descend(input logic signed [35:0] gradient);
        return gradient > 0 ? DOWN : gradient < 0 ? UP : STILL;
    endfunction

    function automatic logic [7:0] clamp_threshold(input logic signed [9:0] value);
        return value > 10'sd127 ? 8'sd127 : value < -10'sd127 ? -8'sd127 : value[7:0];
    endfunction

    function automatic logic [5:0] clamp_weight(input logic signed [7:0] value);
        return value > 8'sd63 ? 6'd63 : value < 8'sd0 ? 6'd0 : value[5:0];
    endfunction

    function automatic logic [6:0] clamp_delay(input logic signed [8:0] value);
        return value > 9'sd127 ? 7'd127 : value < 9'sd0 ? 7'd0 : value[6:0];
    endfunction

    // code 0 is the weight (0 to 63), codes 1 to 4 the taps (-31 to 31); in weight-only mode code 1 is the Vs trim
    function automatic logic signed [8:0] clamp_code(input logic [2:0] c, input logic signed [8:0] value);
        if (c == 3'd0)
            return value > 9'sd63 ? 9'sd63 : value < 9'sd0 ? 9'sd0 : value;
        if (c == 3'd1 && weight_only)
            return value > 9'sd7 ? 9'sd7 : value < 9'sd0 ? 9'sd0 : value;
        return value > 9'sd31 ? 9'sd31 : value < -9'sd31 ? -9'sd31 : value;
    endfunction

    // midway between two medians, rounded to nearest with ties to even
    function automatic logic [7:0] midway(input logic signed [7:0] low, input logic signed [7:0] high);
        logic signed [9:0] total;
        total = 10'(low) + 10'(high);
        return 8'((total + (total[1] ? 10'sd1 : 10'sd0)) >>> 1);
    endfunction

    // hit count that marks a level median in 256 decisions, the levels splitting them 1/8, 3/8, 5/8, 7/8
    function automatic logic [15:0] median_target(input logic residue, input logic upper, input int level);
        if (residue)
            return 16'd128;
        return 16'(32 * (7 - 2 * level - (upper ? 2 : 0)));
    endfunction

    logic [4:0]  pc;
    logic [3:0]  program_op, op;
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
    logic [7:0]  base_code [0:5];
    logic [15:0] trial_hits [0:5];
    logic        trial_pass [0:5];
    logic [1:0]  thr_mode;

    logic [5:0]  iteration;
    logic [2:0]  bit_index;
    logic        upper;
    logic [2:0]  group;
    logic [3:0]  scan;
    logic [6:0]  code;
    logic [6:0]  best_code;
    logic [17:0] best_score;
    logic [15:0] errors_prior, errors_last;
    logic        in_run, run_at_end, have_window;
    logic [6:0]  run_start, run_last;
    logic [6:0]  best_distance;
    logic [6:0]  origin, local_first, local_last, scan_last, run_end, run_centre, run_distance, edge_low, edge_high;
    logic [5:0]  eye_half;

    logic [5:0]  start_weight, scan_lag;
    logic [15:0] largest;
    logic [5:0]  largest_lag;
    logic        largest_sign, scan_sign;
    logic        found;
    logic [1:0]  attempt;
    logic [5:0]  cursor;
    logic [2:0]  lag_of [0:1][0:3];
    logic        held [0:1][0:3];
    logic [15:0] residue [0:1];
    logic [15:0] sum;
    logic [5:0]  half_weight [0:1];
    logic signed [5:0] half_tap [0:1][0:3];
    logic [9:0]  weight_sum;
    logic signed [9:0] tap_sum [0:3];
    logic [1:0]  unusable, crowded;
    logic [7:0]  end_cause;
    logic [2:0]  end_rank;

    // kept moves of every code at the eight lags, per half setting and sampling phase
    logic signed [15:0] move [0:1][0:1][0:4][0:7];
    logic [26:0] dead_band [0:1][0:4];
    logic [26:0] staged_band [0:4];
    logic        parallel [0:1];
    logic signed [35:0] gram [0:14];
    logic signed [15:0] corr_kept [0:7];
    logic signed [35:0] gradient [0:4];
    logic signed [15:0] lag_move [0:1][0:4];
    logic signed [31:0] kept_product [0:4];
    logic signed [31:0] live_product [0:4];
    logic signed [32:0] term [0:4];
    logic signed [15:0] product_left [0:4];
    logic signed [15:0] product_right [0:4];
    logic signed [15:0] live_left [0:4];
    logic signed [15:0] live_right [0:4];
    logic signed [15:0] piece_left [0:6];
    logic signed [15:0] piece_right [0:6];
    logic        squaring;
    logic [22:0] error_size [0:4];
    logic [27:0] error_square [0:4];
    logic [3:0]  pair_index;
    logic [22:0] cross_size, left_size, right_size;
    logic [45:0] cross_square, diagonal_product;
    logic        pair_close;
    logic [50:0] band_product;
    logic [2:0]  code_index, gram_row;
    logic        phase, gram_phase;
    logic signed [8:0] start_code;
    logic [2:0]  step_size [0:4];
    logic [1:0]  last_dir [0:4];
    logic        turned [0:4];
    logic [34:0] first_error [0:4];
    logic [34:0] last_error [0:4];
    logic [1:0]  window_shift;
    logic [3:0]  settled;
    logic        averaged;
    logic [6:0]  loop_delay, second_delay, transition_delay;
    logic        free [0:4];
    logic        moving [0:4];
    logic        pair_parallel;
    logic [1:0]  weight_dir;
    logic        forced, forced_value;
    logic        moves_stale, tracking_moves;
    logic [6:0]  kept_delay;

    logic [2:0]  best_rp;
    logic [5:0]  best_weight;
    logic [3:0]  retrain_count;
    logic [1:0]  sweep;
    logic        move_half;
    logic [10:0] dither;
    logic        second_trim;
    logic signed [39:0] trim_sum;
    logic [38:0] best_sum;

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
    logic        medians_at_end, taps_at_end, thresholds_at_end, window_at_end, crowding;
    logic        last_code, run_closes;
    logic [6:0]  placed, centre, moved;
    logic [6:0]  probe_distance;

    // a tracking window that must keep the moves again runs the move measurement in its place
    always_comb begin
        {step, program_op, arg} = program_entry(pc);
        op = program_op;
        if (program_op == OP_TRAINED && in_window)
            step = STEP_WINDOW;
        if (program_op == OP_TRAINED && in_window && tracking_moves) begin
            op = OP_MOVES;
            arg = {1'b0, half};
        end
        if (failure != 8'd0)
            step = STEP_FAILED;
    end

    assign selected = corr[scan[2:0]];

    // with the far end silent the half select stays off, so the second half's moves hold the third instant
    assign move_half = weight_only ? sweep[1] : half;
    assign forced = force_half || weight_only;
    assign forced_value = forced_half && !weight_only;

    function automatic logic [6:0] from_mid(input logic [6:0] code);
        return code >= 7'd64 ? code - 7'd64 : 7'd64 - code;
    endfunction

    function automatic logic [6:0] toward_mid(input logic [6:0] from, input logic [6:0] distance);
        return from >= 7'd64 ? clamp_delay(9'(from) - 9'(distance)) : clamp_delay(9'(from) + 9'(distance));
    endfunction

    // successive approximation, the trial bit stays where the slicer hits more often than the median's share
    always_comb
        for (int s = 0; s < 6; s++)
            kept[s] = hits[s] > median_target(weight_only, upper, s % 3) ? search[s] : search[s] & ~(8'd1 << bit_index);

    always_comb begin
        medians_at_end = 1'b0;
        thresholds_at_end = 1'b0;
        for (int s = 0; s < 6; s++) begin
            if ((!weight_only || s % 3 == 1) && (median_low[s] <= -8'sd127 || median_low[s] == 8'sd127
                    || median_high[s] <= -8'sd127 || median_high[s] == 8'sd127))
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

        placed = clamp_delay(9'(best_code) + 9'($signed(coarse_skew)));
        centre = 7'((8'(run_start) + 8'(run_last)) >> 1);
        second_delay = toward_mid(loop_delay, QUARTER_UI);
        transition_delay = toward_mid(loop_delay, HALF_UI);
    end

    // Entries 0 to 4 of the Gram matrix are its diagonal and entries 5 to 14 the ten products above it. Gram
    // rows 0 to 2 of the move pass add entries 5r to 5r + 4, so the diagonal is complete after the first row
    // and the whole matrix after the third.
    function automatic logic [2:0] entry_left(input logic [3:0] entry);
        case (entry)
            4'd0, 4'd5, 4'd6, 4'd7, 4'd8: return 3'd0;
            4'd1, 4'd10, 4'd11, 4'd12:    return 3'd1;
            4'd2, 4'd13, 4'd14:           return 3'd2;
            4'd3, 4'd9:                   return 3'd3;
            default:                      return 3'd4;
        endcase
    endfunction

    function automatic logic [2:0] entry_right(input logic [3:0] entry);
        case (entry)
            4'd0:                         return 3'd0;
            4'd1, 4'd5:                   return 3'd1;
            4'd2, 4'd6, 4'd10:            return 3'd2;
            4'd3, 4'd7, 4'd11, 4'd13:     return 3'd3;
            default:                      return 3'd4;
        endcase
    endfunction

    // The multipliers of the loop also form the Gram matrix in the move pass, test its pairs in the rows that add
    // nothing and square the errors of a tracking window, because none of these overlaps a scan of the loop.
    assign squaring = op == OP_TRAINED && sub == 4'd7;

    always_comb begin
        for (int c = 0; c < 5; c++) begin
            free[c] = c == 0 || !held[half][c - 1];
            lag_move[0][c] = move[move_half][0][c][scan[2:0]];
            lag_move[1][c] = move[move_half][1][c][scan[2:0]];
            error_size[c] = coarse_magnitude(gradient[c]);
        end

        // two free codes whose moves have a cosine above 0.95 share one error at this phase
        pair_index = gram_row[0] ? 4'(scan[2:0]) : 4'd8 + 4'(scan[2:0]);
        cross_size = coarse_magnitude(gram[4'd5 + pair_index]);
        left_size = coarse_magnitude(gram[4'(entry_left(4'd5 + pair_index))]);
        right_size = coarse_magnitude(gram[4'(entry_right(4'd5 + pair_index))]);

        // 23-bit sizes split at bit 15, so that every piece is a positive 16-bit operand
        piece_left[0] = 16'(cross_size[22:15]);
        piece_right[0] = 16'(cross_size[22:15]);
        piece_left[1] = 16'(cross_size[22:15]);
        piece_right[1] = 16'(cross_size[14:0]);
        piece_left[2] = 16'(cross_size[14:0]);
        piece_right[2] = 16'(cross_size[14:0]);
        piece_left[3] = 16'(left_size[22:15]);
        piece_right[3] = 16'(right_size[22:15]);
        piece_left[4] = 16'(left_size[22:15]);
        piece_right[4] = 16'(right_size[14:0]);
        piece_left[5] = 16'(left_size[14:0]);
        piece_right[5] = 16'(right_size[22:15]);
        piece_left[6] = 16'(left_size[14:0]);
        piece_right[6] = 16'(right_size[14:0]);

        for (int c = 0; c < 5; c++) begin
            if (op == OP_MOVES && gram_row <= 3'd2) begin
                product_left[c] = lag_move[gram_phase][entry_left(4'(5 * gram_row[1:0] + c))];
                product_right[c] = lag_move[gram_phase][entry_right(4'(5 * gram_row[1:0] + c))];
            end else if (op == OP_MOVES) begin
                product_left[c] = piece_left[c];
                product_right[c] = piece_right[c];
            end else if (squaring) begin
                product_left[c] = 16'(error_size[c][13:0]);
                product_right[c] = 16'(error_size[c][13:0]);
            end else begin
                product_left[c] = lag_move[0][c];
                product_right[c] = corr_kept[scan[2:0]];
            end
            if (op == OP_MOVES && c < 2) begin
                live_left[c] = piece_left[5 + c];
                live_right[c] = piece_right[5 + c];
            end else if (weight_only && c < 2) begin
                live_left[c] = lag_move[sweep[0]][c];
                live_right[c] = $signed(corr[scan[2:0]]);
            end else begin
                live_left[c] = lag_move[1][c];
                live_right[c] = $signed(corr[scan[2:0]]);
            end
            kept_product[c] = product_left[c] * product_right[c];
            live_product[c] = live_left[c] * live_right[c];
            term[c] = weight_only ? 33'(live_product[c])
                    : parallel[half] ? 33'(kept_product[c]) + 33'(live_product[c]) : 33'(kept_product[c]);
        end

        // The dead band is kept as 300^2 times the move's power over 2^24, which stays below 2^27. An error of
        // 2^14 or more lies outside it whatever the power, so only the low 14 bits are squared.
        for (int c = 0; c < 5; c++) begin
            error_square[c] = 28'(kept_product[c]);
            moving[c] = error_size[c][22:14] != 9'd0 || error_square[c] > 28'(dead_band[half][c]);
        end

        band_product = 51'(gram[4'(scan[2:0])][34:0]) * 51'(TRACK_DEAD_BAND) * 51'(TRACK_DEAD_BAND);

        cross_square = {kept_product[0][15:0], 30'd0} + {7'd0, kept_product[1][22:0], 16'd0}
                       + 46'(kept_product[2][29:0]);
        diagonal_product = {kept_product[3][15:0], 30'd0} + {8'd0, kept_product[4][22:0], 15'd0}
                           + {8'd0, live_product[0][22:0], 15'd0} + 46'(live_product[1][29:0]);
        pair_close = free[entry_left(4'd5 + pair_index)] && free[entry_right(4'd5 + pair_index)]
                     && 55'd400 * 55'(cross_square) > 55'd361 * 55'(diagonal_product);
    end

    // the weight steps against its own error like every code
    assign weight_dir = descend(gradient[0]);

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

    assign probe_distance = 7'(eye_half) + 7'd2;

    // The moves are kept again once the delay code lies two codes or more from where they were kept. A tracking
    // delay that dithers by one code would otherwise make every window measure them.
    assign moves_stale = (delay >= kept_delay ? delay - kept_delay : kept_delay - delay) >= 7'd2;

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

    function automatic logic signed [8:0] code_of(input logic [2:0] c);
        if (c == 3'd1 && weight_only)
            return $signed({6'd0, trim_rp});
        return c == 3'd0 ? $signed({3'b000, weight}) : 9'(tap[2'(c - 3'd1)]);
    endfunction

    task automatic set_code(input logic [2:0] c, input logic signed [8:0] value);
        logic signed [8:0] limited;
        limited = clamp_code(c, value);
        if (c == 3'd0)
            weight <= limited[5:0];
        else if (c == 3'd1 && weight_only)
            trim_rp <= limited[2:0];
        else
            tap[2'(c - 3'd1)] <= limited[5:0];
    endtask

    // weight-only sampling instants: the loop's own, a quarter UI and half a UI toward mid-range
    function automatic logic [6:0] sweep_delay(input logic [1:0] index);
        return index == 2'd0 ? loop_delay : index == 2'd1 ? second_delay : transition_delay;
    endfunction

    // one lag of every code's error, summed over the eight lags
    task automatic accumulate;
        for (int c = 0; c < 5; c++)
            gradient[c] <= gradient[c] + 36'(term[c]);
        scan <= scan + 4'd1;
    endtask

    task automatic keep_correlations;
        for (int k = 0; k < 8; k++)
            corr_kept[k] <= $signed(corr[k]);
        for (int c = 0; c < 5; c++)
            gradient[c] <= '0;
        scan <= '0;
    endtask

    // run logic of the coarse search on one code's score
    task automatic coarse_score(input logic [6:0] at, input logic [17:0] score);
        if (score < best_score) begin
            best_score <= score;
            in_run <= 1'b1;
            run_start <= at;
            run_last <= at;
            have_window <= 1'b0;
        end else if (score == best_score) begin
            if (!in_run)
                run_start <= at;
            in_run <= 1'b1;
            run_last <= at;
        end else if (in_run) begin
            in_run <= 1'b0;
            if (!have_window || from_mid(centre) < best_distance) begin
                have_window <= 1'b1;
                best_code <= centre;
                best_distance <= from_mid(centre);
            end
        end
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
            trim_rp <= 3'd4;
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
                base_code[s] <= '0;
                trial_hits[s] <= '0;
                trial_pass[s] <= 1'b0;
                window_thr[s] <= '0;
            end
            for (int h = 0; h < 2; h++) begin
                residue[h] <= '0;
                half_weight[h] <= 6'd32;
                parallel[h] <= 1'b0;
                for (int j = 0; j < 4; j++) begin
                    half_tap[h][j] <= '0;
                    lag_of[h][j] <= 3'd2 + 3'(j);
                    held[h][j] <= 1'b1;
                end
                for (int c = 0; c < 5; c++) begin
                    dead_band[h][c] <= '0;
                    for (int p = 0; p < 2; p++)
                        for (int k = 0; k < 8; k++)
                            move[h][p][c][k] <= '0;
                end
            end
            for (int c = 0; c < 5; c++) begin
                gradient[c] <= '0;
                step_size[c] <= '0;
                last_dir[c] <= STILL;
                turned[c] <= 1'b0;
                first_error[c] <= '0;
                last_error[c] <= '0;
                staged_band[c] <= '0;
            end
            for (int e = 0; e < 15; e++)
                gram[e] <= '0;
            pair_parallel <= 1'b0;
            for (int k = 0; k < 8; k++)
                corr_kept[k] <= '0;
            code_index <= '0;
            gram_row <= '0;
            phase <= 1'b0;
            gram_phase <= 1'b0;
            start_code <= '0;
            window_shift <= '0;
            settled <= '0;
            averaged <= 1'b0;
            loop_delay <= 7'd64;
            kept_delay <= 7'd64;
            tracking_moves <= 1'b0;
            best_rp <= '0;
            best_weight <= '0;
            retrain_count <= '0;
            sweep <= '0;
            dither <= DITHER_SEED;
            second_trim <= 1'b0;
            trim_sum <= '0;
            best_sum <= '0;
            iteration <= '0;
            bit_index <= '0;
            upper <= 1'b0;
            group <= '0;
            scan <= '0;
            code <= '0;
            best_code <= '0;
            best_score <= '0;
            errors_prior <= '0;
            errors_last <= '0;
            in_run <= 1'b0;
            run_at_end <= 1'b0;
            have_window <= 1'b0;
            run_start <= '0;
            run_last <= '0;
            best_distance <= '0;
            eye_half <= '0;
            start_weight <= '0;
            scan_lag <= '0;
            scan_sign <= 1'b0;
            largest <= '0;
            largest_lag <= '0;
            largest_sign <= 1'b0;
            found <= 1'b0;
            attempt <= '0;
            cursor <= 6'd1;
            sum <= '0;
            origin <= '0;
            edge_low <= '0;
            edge_high <= '0;
            weight_sum <= '0;
            unusable <= '0;
            crowded <= '0;
            end_cause <= '0;
            end_rank <= '0;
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
            dither <= {dither[9:0], dither[10] ^ dither[8]};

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
                tracking_moves <= 1'b0;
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
                tracking_moves <= 1'b0;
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
                        tx_prbs15 <= follower && !weight_only ? 1'b0 : 1'b1;
                        trim_rp <= control_rp;
                        if (state_timer == 16'(SETTLE_CYCLES))
                            advance();
                    end

                    OP_LEADER:
                        if (!follower || far_trained || weight_only) begin
                            tx_prbs15 <= 1'b1;
                            advance();
                        end else if (state_timer == 16'(LEADER_LIMIT))
                            fail(FAIL_TIMEOUT);

                    // inbound activity on the outer slicers of both phases
                    OP_ACTIVITY:
                        if (weight_only)
                            advance();
                        else if (sub == 4'd0) begin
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

                    // Successive approximation of both level medians of every slicer. After the last bit one more
                    // window measures the code on the other side of the median, and the median goes to whichever
                    // of the two codes lies nearer the target. With the far end silent only the residue's median
                    // of the middle slicers is searched.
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
                                    else begin
                                        base_code[s] <= kept[s];
                                        trial_hits[s] <= hits[s];
                                        trial_pass[s] <= hits[s] > median_target(weight_only, upper, s % 3);
                                        search[s] <= hits[s] > median_target(weight_only, upper, s % 3) && kept[s] != 8'hff
                                                     ? kept[s] + 8'd1 : kept[s];
                                    end
                                if (bit_index != 3'd0)
                                    bit_index <= bit_index - 3'd1;
                                else
                                    sub <= 4'd3;
                                measure(W_THRESH, 1'b0);
                            end
                            4'd3: begin
                                for (int s = 0; s < 6; s++) begin
                                    logic [16:0] pair;
                                    logic [7:0] nearest;
                                    pair = trial_pass[s] ? 17'(trial_hits[s]) + 17'(hits[s]) : 17'(hits[s]) + 17'(trial_hits[s]);
                                    nearest = pair > 17'(median_target(weight_only, upper, s % 3)) * 17'd2
                                              && base_code[s] != 8'hff ? base_code[s] + 8'd1 : base_code[s];
                                    if (!upper) begin
                                        median_low[s] <= nearest ^ 8'h80;
                                        search[s] <= 8'h80;
                                    end else
                                        median_high[s] <= nearest ^ 8'h80;
                                end
                                if (!upper && !weight_only) begin
                                    upper <= 1'b1;
                                    bit_index <= 3'd7;
                                    measure(W_THRESH, 1'b0);
                                    sub <= 4'd1;
                                end else
                                    sub <= 4'd2;
                            end
                            default: begin
                                thr_mode <= THR_DATA;
                                for (int s = 0; s < 6; s++)
                                    if (!weight_only)
                                        thr[s] <= midway(median_low[s], median_high[s]);
                                    else if (s % 3 == 1) begin
                                        thr[s] <= median_low[s];
                                        median_high[s] <= median_low[s];
                                    end else begin
                                        thr[s] <= s % 3 == 0 ? -8'sd45 : 8'sd45;
                                        median_low[s] <= s % 3 == 0 ? -8'sd45 : 8'sd45;
                                        median_high[s] <= s % 3 == 0 ? -8'sd45 : 8'sd45;
                                    end
                                if (medians_at_end)
                                    fail(FAIL_THRESHOLD);
                                else
                                    advance();
                            end
                        endcase

                    // Flags in steps of 4 codes, each code scored with the flags of its two neighbours so that one
                    // noisy minimum cannot win, then the run at the lowest score that is centred nearest mid-range.
                    // An end code scores its missing neighbour as a full window of flags, because a result at either
                    // end fails anyway and an end code with one quiet neighbour would otherwise win on a closed eye.
                    OP_COARSE:
                        case (sub)
                            4'd0: begin
                                thr_mode <= THR_DATA;
                                code <= '0;
                                delay <= '0;
                                best_score <= 18'h3ffff;
                                in_run <= 1'b0;
                                have_window <= 1'b0;
                                if (weight_only) begin
                                    best_code <= 7'd64;
                                    sub <= 4'd3;
                                end else begin
                                    measure(W_ERRORS, 1'b0);
                                    sub <= 4'd1;
                                end
                            end
                            4'd1: begin
                                if (code != 7'd0)
                                    coarse_score(code - 7'd4, 18'(code == 7'd4 ? 16'hffff : errors_prior)
                                                              + 18'(errors_last) + 18'(window_errors));
                                errors_prior <= errors_last;
                                errors_last <= window_errors;
                                if (code != 7'd124) begin
                                    code <= code + 7'd4;
                                    delay <= code + 7'd4;
                                    measure(W_ERRORS, 1'b0);
                                end else
                                    sub <= 4'd4;
                            end
                            4'd4: begin
                                coarse_score(code, 18'(errors_prior) + 18'(errors_last) + 18'hffff);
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
                        if (weight_only)
                            advance();
                        else if (sub == 4'd0) begin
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
                                weight <= clamp_weight(8'(weight) + (arg[0] ? 8'sd8 : SCAN_STEP));
                                measure_subtract <= 1'b0;
                                measure(arg[0] ? W_REFINE : W_SCAN, 1'b0);
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                weight <= clamp_weight(8'(start_weight) - (arg[0] ? 8'sd8 : SCAN_STEP));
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
                                        weight <= clamp_weight(8'(start_weight) + SCAN_STEP);
                                        group <= group + 3'd1;
                                        lag_select <= lag_select + 6'd8;
                                        measure(W_SCAN, 1'b0);
                                        sub <= 4'd1;
                                    end else
                                        sub <= 4'd3;
                                end
                            end
                            4'd3: begin
                                scan_lag <= largest_lag;
                                scan_sign <= largest_sign;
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
                                    largest_lag <= lag_select + 6'(scan[2:0]);
                                    largest_sign <= selected[15];
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7) begin
                                    scan <= '0;
                                    sub <= 4'd5;
                                end
                            end
                            // Only moves of the largest move's sign count, and only on its lag or the one before. The
                            // weight's pulse is one UI wide, so a move further back is the far end's data correlating
                            // with ours.
                            4'd5: begin
                                if (!found && selected[15] == largest_sign && magnitude(selected) >= (largest >> 1)
                                        && lag_select + 6'(scan[2:0]) + 6'd1 >= largest_lag) begin
                                    found <= 1'b1;
                                    cursor <= lag_select + 6'(scan[2:0]);
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7)
                                    sub <= 4'd6;
                            end
                            // The refine's cursor must lie on the scan's lag or the one before, with the scan's sign,
                            // because the two come from windows of their own and the far end's data correlating with
                            // ours in one window moves only that window.
                            default: begin
                                logic [5:0] lag;
                                logic moved_here;
                                lag = found ? cursor : largest_lag;
                                moved_here = largest >= CURSOR_FLOOR
                                             && (arg[0] || lag <= scan_lag && lag + 6'd1 >= scan_lag && largest_sign == scan_sign);
                                measure_subtract <= 1'b0;
                                weight <= start_weight;
                                cursor <= lag;
                                // nothing moved, so try again nearer the low end of the range, then nearer the high end
                                if (!moved_here && !arg[0] && attempt != 2'd2) begin
                                    attempt <= attempt + 2'd1;
                                    weight <= attempt == 2'd0 ? 6'd16 : 6'd56;
                                    sub <= 4'd0;
                                end else if (!moved_here)
                                    fail(FAIL_CURSOR);
                                else
                                    advance();
                            end
                        endcase


                    // Every free code stepped by +8 and -8 at this half setting, and its move at the eight lags kept.
                    // The second pass starts from the codes that this setting reached in the first. Codes whose
                    // moves are nearly parallel are measured again a quarter UI away, and the loop then steps on
                    // both phases.
                    OP_MOVES:
                        if (forced && forced_value != arg[0] && !tracking_moves)
                            advance();
                        else case (sub)
                            4'd0: begin
                                thr_mode <= THR_PARK;
                                tx_prbs15 <= 1'b1;
                                half <= arg[0];
                                lag_select <= cursor - 6'd1;
                                code_index <= '0;
                                phase <= 1'b0;
                                sweep <= '0;
                                parallel[arg[0]] <= 1'b0;
                                if (!tracking_moves) begin
                                    loop_delay <= delay;
                                    if (arg[1]) begin
                                        weight <= half_weight[arg[0]];
                                        for (int j = 0; j < 4; j++)
                                            tap[j] <= half_tap[arg[0]][j];
                                    end
                                    if (weight_only)
                                        for (int j = 0; j < 4; j++) begin
                                            held[arg[0]][j] <= j != 0;
                                            tap[j] <= '0;
                                        end
                                end
                                sub <= 4'd8;
                            end
                            4'd8:
                                if (code_index != 3'd0 && (weight_only ? code_index != 3'd1
                                                           : (phase || tracking_moves) && held[half][2'(code_index - 3'd1)]))
                                    sub <= 4'd9;
                                else begin
                                    start_code <= code_of(code_index);
                                    set_code(code_index, code_of(code_index) + (weight_only && code_index == 3'd1 ? TRIM_STEP
                                                                                                                : MOVE_STEP));
                                    measure_subtract <= 1'b0;
                                    measure(weight_only ? W_REFINE : W_TAP, 1'b0);
                                    sub <= 4'd1;
                                end
                            4'd1: begin
                                set_code(code_index, start_code - (weight_only && code_index == 3'd1 ? TRIM_STEP : MOVE_STEP));
                                measure_subtract <= 1'b1;
                                measure(weight_only ? W_REFINE : W_TAP, 1'b1);
                                scan <= '0;
                                largest <= '0;
                                sub <= 4'd2;
                            end
                            4'd2: begin
                                move[move_half][weight_only ? sweep[0] : phase][code_index][scan[2:0]] <= $signed(selected);
                                if (magnitude(selected) > largest) begin
                                    largest <= magnitude(selected);
                                    largest_lag <= 6'(scan[2:0]);
                                end
                                scan <= scan + 4'd1;
                                if (scan == 4'd7)
                                    sub <= 4'd3;
                            end
                            // a tap that barely moves anything is held at zero, since its loop would only walk
                            4'd3: begin
                                measure_subtract <= 1'b0;
                                if (code_index != 3'd0 && !phase && !tracking_moves && !weight_only) begin
                                    held[half][2'(code_index - 3'd1)] <= largest < TAP_FLOOR;
                                    lag_of[half][2'(code_index - 3'd1)] <= largest_lag[2:0];
                                    set_code(code_index, largest < TAP_FLOOR ? 9'sd0 : start_code);
                                end else
                                    set_code(code_index, start_code);
                                sub <= 4'd9;
                            end
                            4'd9:
                                if (code_index != 3'd4) begin
                                    code_index <= code_index + 3'd1;
                                    sub <= 4'd8;
                                end else if (weight_only) begin
                                    code_index <= '0;
                                    if (sweep != 2'd2) begin
                                        sweep <= sweep + 2'd1;
                                        delay <= sweep_delay(sweep + 2'd1);
                                        sub <= 4'd8;
                                    end else begin
                                        sweep <= '0;
                                        delay <= loop_delay;
                                        kept_delay <= loop_delay;
                                        advance();
                                    end
                                end else begin
                                    for (int e = 0; e < 15; e++)
                                        gram[e] <= '0;
                                    pair_parallel <= 1'b0;
                                    gram_row <= '0;
                                    gram_phase <= 1'b0;
                                    scan <= '0;
                                    sub <= 4'd4;
                                end
                            // rows 3 and 4 of the last phase test one pair a cycle and scale the dead bands
                            4'd4: begin
                                if (gram_row <= 3'd2)
                                    for (int m = 0; m < 5; m++)
                                        gram[5 * gram_row + m] <= gram[5 * gram_row + m] + 36'(kept_product[m]);
                                else if (gram_phase == phase) begin
                                    if (pair_index <= 4'd9 && pair_close)
                                        pair_parallel <= 1'b1;
                                    if (gram_row == 3'd3 && scan[2:0] <= 3'd4)
                                        staged_band[scan[2:0]] <= band_product[50:24];
                                end
                                scan <= scan + 4'd1;
                                if (scan[2:0] == 3'd7) begin
                                    scan <= '0;
                                    gram_row <= gram_row + 3'd1;
                                    if (gram_row == 3'd4) begin
                                        gram_row <= '0;
                                        if (gram_phase == phase)
                                            sub <= 4'd5;
                                        else
                                            gram_phase <= 1'b1;
                                    end
                                end
                            end
                            default:
                                if (!phase && pair_parallel && !weight_only) begin
                                    parallel[half] <= 1'b1;
                                    phase <= 1'b1;
                                    code_index <= '0;
                                    delay <= second_delay;
                                    sub <= 4'd8;
                                end else begin
                                    for (int c = 0; c < 5; c++)
                                        dead_band[half][c] <= staged_band[c];
                                    delay <= loop_delay;
                                    kept_delay <= loop_delay;
                                    if (tracking_moves) begin
                                        tracking_moves <= 1'b0;
                                        sub <= 4'd11;
                                    end else
                                        advance();
                                end
                        endcase

                    // Sign-sign steps of every free code against its own error, the sum over the eight lags of its
                    // kept move times the correlation there, whose fixed point is the least-squares null. Each code
                    // halves its step when it turns. A loop ends once every code has turned on one-code steps, the
                    // second pass after eight more steps whose mean it keeps.
                    OP_LOOP:
                        if (forced && forced_value != arg[0])
                            advance();
                        else case (sub)
                            4'd0: begin
                                thr_mode <= THR_PARK;
                                tx_prbs15 <= 1'b1;
                                half <= arg[0];
                                lag_select <= cursor - 6'd1;
                                iteration <= '0;
                                settled <= '0;
                                averaged <= 1'b0;
                                weight_sum <= '0;
                                window_weight <= weight;
                                for (int j = 0; j < 4; j++) begin
                                    window_tap[j] <= tap[j];
                                    tap_sum[j] <= '0;
                                end
                                for (int c = 0; c < 5; c++) begin
                                    step_size[c] <= arg[1] ? 3'd2 : 3'd4;
                                    last_dir[c] <= STILL;
                                    turned[c] <= 1'b0;
                                end
                                if (!arg[0]) begin
                                    unusable <= 2'b00;
                                    end_rank <= '0;
                                end
                                window_shift <= 2'd0;
                                sweep <= '0;
                                measure(W_LOOP, 1'b0);
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                if (sweep == 2'd0)
                                    keep_correlations();
                                else
                                    scan <= '0;
                                if (parallel[half]) begin
                                    delay <= second_delay;
                                    measure(window_shift == 2'd0 ? W_LOOP : W_TAP, 1'b0);
                                    sub <= 4'd2;
                                end else
                                    sub <= 4'd3;
                            end
                            4'd2: begin
                                delay <= loop_delay;
                                sub <= 4'd3;
                            end
                            // with the far end silent the error sums over the three instants of the move pass
                            4'd3: begin
                                accumulate();
                                if (scan == 4'd7 && weight_only && sweep != 2'd2) begin
                                    sweep <= sweep + 2'd1;
                                    delay <= sweep_delay(sweep + 2'd1);
                                    measure(W_LOOP, 1'b0);
                                    sub <= 4'd1;
                                end else if (scan == 4'd7) begin
                                    if (weight_only) begin
                                        sweep <= '0;
                                        delay <= loop_delay;
                                    end
                                    sub <= 4'd4;
                                end
                            end
                            4'd4: begin
                                logic all_turned, all_single;
                                all_turned = 1'b1;
                                all_single = 1'b1;
                                for (int c = 0; c < 5; c++)
                                    if (free[c]) begin
                                        logic [1:0] direction;
                                        logic turn;
                                        logic [2:0] size;
                                        logic signed [8:0] next;
                                        direction = c == 0 ? weight_dir : descend(gradient[c]);
                                        // a trim held at its end counts as turned, since its best code can be an end
                                        turn = direction == STILL || last_dir[c] != STILL && direction != last_dir[c]
                                               || weight_only && c == 1 && (direction == UP && trim_rp == 3'd7
                                                                           || direction == DOWN && trim_rp == 3'd0);
                                        size = turn && step_size[c] != 3'd1 ? step_size[c] >> 1 : step_size[c];
                                        next = clamp_code(3'(c), code_of(3'(c)) + (direction == UP ? 9'(size)
                                                                                   : direction == DOWN ? -9'(size) : 9'sd0));
                                        set_code(3'(c), next);
                                        step_size[c] <= size;
                                        if (direction != STILL)
                                            last_dir[c] <= direction;
                                        if (turn && step_size[c] == 3'd1)
                                            turned[c] <= 1'b1;
                                        if (iteration == 6'd0)
                                            first_error[c] <= magnitude36(gradient[c]) >> window_shift;
                                        last_error[c] <= magnitude36(gradient[c]) >> window_shift;
                                        all_turned = all_turned && (turned[c] || turn && step_size[c] == 3'd1);
                                        all_single = all_single && size == 3'd1;
                                        if (c == 0)
                                            weight_sum <= weight_sum + 10'(next);
                                        else
                                            tap_sum[c - 1] <= tap_sum[c - 1] + 10'(next);
                                    end
                                if (!all_turned) begin
                                    weight_sum <= '0;
                                    for (int j = 0; j < 4; j++)
                                        tap_sum[j] <= '0;
                                end else
                                    settled <= settled + 4'd1;
                                iteration <= iteration + 6'd1;
                                if (all_turned && (!arg[1] || weight_only || settled == 4'd7)
                                        || iteration == (arg[1] ? SECOND_LIMIT : FIRST_LIMIT) - 6'd1) begin
                                    averaged <= arg[1] && all_turned && settled == 4'd7;
                                    sub <= 4'd5;
                                end else if (arg[1] && all_single && !weight_only) begin
                                    window_shift <= parallel[half] ? 2'd1 : 2'd2;
                                    measure(parallel[half] ? W_TAP : W_REFINE, 1'b0);
                                    sub <= 4'd1;
                                end else begin
                                    window_shift <= 2'd0;
                                    measure(W_LOOP, 1'b0);
                                    sub <= 4'd1;
                                end
                            end
                            4'd5: begin
                                if (averaged) begin
                                    weight <= 6'((weight_sum + 10'd4) >> 3);
                                    for (int j = 0; j < 4; j++)
                                        if (!held[half][j])
                                            tap[j] <= 6'((tap_sum[j] + 10'sd4) >>> 3);
                                end
                                sub <= 4'd6;
                            end
                            // A code that never turned has not converged. When its error did not fall to half the loop
                            // runs away from its null, which outranks a code at its end. The second pass starts from codes
                            // that converged in the first, so there a code held at its end is short of range instead. A
                            // half setting that fails here is dropped and gets its starting codes back, and bring-up fails
                            // only when it was forced or when both are dropped.
                            default: begin
                                logic diverged, slow, pressed;
                                logic [2:0] rank;
                                logic [7:0] cause;
                                diverged = 1'b0;
                                slow = 1'b0;
                                for (int c = 0; c < 5; c++)
                                    if (free[c] && !turned[c]) begin
                                        pressed = c == 0 ? weight == 6'd0 || weight == 6'd63
                                                : tap[c - 1] == 6'sd31 || tap[c - 1] == -6'sd31;
                                        slow = 1'b1;
                                        if (last_error[c] >= first_error[c] >> 1 && !(arg[1] && pressed))
                                            diverged = 1'b1;
                                    end
                                rank = diverged ? 3'd4 : weight == 6'd0 || weight == 6'd63 ? 3'd3 : taps_at_end ? 3'd2
                                     : slow ? 3'd1 : 3'd0;
                                cause = rank == 3'd3 ? FAIL_WEIGHT : rank == 3'd2 ? FAIL_TAP : FAIL_CONVERGE;
                                if (rank != 3'd0) begin
                                    if (forced)
                                        fail(cause);
                                    else begin
                                        unusable[half] <= 1'b1;
                                        if (rank > end_rank) begin
                                            end_rank <= rank;
                                            end_cause <= cause;
                                        end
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
                            end
                        endcase

                    // Residue at the trained codes, the cleaner half setting is kept. A setting with a code within
                    // HEADROOM of its end loses to one without, since tracking would soon drive that code to the end.
                    OP_RESIDUE:
                        if (forced)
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
                        if (weight_only)
                            advance();
                        else if (sub == 4'd0) begin
                            thr_mode <= THR_DATA;
                            tx_prbs15 <= 1'b0;
                            measure(W_CHECK, 1'b0);
                            sub <= 4'd1;
                        end else if (window_errors != 16'd0)
                            fail(FAIL_CHECK);
                        else
                            advance();

                    // With the far end silent the loop leaves the Vs trim at one of the two codes about its null. Each
                    // of the two is held while the weight takes one-code steps, and the trim's own error is summed over
                    // the last eight, when the weight dithers about its null at that trim. The error then follows the
                    // trim's distance from the joint null, so the code with the smaller sum is kept, with the mean
                    // weight of those steps.
                    OP_TRIM:
                        if (!weight_only)
                            advance();
                        else case (sub)
                            4'd0: begin
                                thr_mode <= THR_PARK;
                                tx_prbs15 <= 1'b1;
                                half <= 1'b0;
                                lag_select <= cursor - 6'd1;
                                second_trim <= 1'b0;
                                retrain_count <= '0;
                                trim_sum <= '0;
                                weight_sum <= '0;
                                sweep <= '0;
                                delay <= loop_delay;
                                measure(W_LOOP, 1'b0);
                                sub <= 4'd1;
                            end
                            4'd1: begin
                                if (sweep == 2'd0)
                                    keep_correlations();
                                else
                                    scan <= '0;
                                sub <= 4'd2;
                            end
                            4'd2: begin
                                accumulate();
                                if (scan == 4'd7 && sweep != 2'd2) begin
                                    sweep <= sweep + 2'd1;
                                    delay <= sweep_delay(sweep + 2'd1);
                                    measure(W_LOOP, 1'b0);
                                    sub <= 4'd1;
                                end else if (scan == 4'd7) begin
                                    sweep <= '0;
                                    delay <= loop_delay;
                                    sub <= 4'd3;
                                end
                            end
                            4'd3: begin
                                if (retrain_count >= SETTLE_STEPS) begin
                                    trim_sum <= trim_sum + 40'(gradient[1]);
                                    weight_sum <= weight_sum + 10'(weight);
                                end
                                set_code(3'd0, code_of(3'd0) + (weight_dir == UP ? 9'sd1 : weight_dir == DOWN ? -9'sd1 : 9'sd0));
                                retrain_count <= retrain_count + 4'd1;
                                if (retrain_count != SETTLE_STEPS + AVERAGE_STEPS - 4'd1) begin
                                    measure(W_LOOP, 1'b0);
                                    sub <= 4'd1;
                                end else
                                    sub <= 4'd4;
                            end
                            4'd4: begin
                                logic [38:0] size;
                                logic [5:0] mean;
                                size = trim_sum < 0 ? 39'(-trim_sum) : 39'(trim_sum);
                                mean = 6'((weight_sum + 10'd4) >> 3);
                                if (!second_trim || size < best_sum) begin
                                    best_sum <= size;
                                    best_rp <= trim_rp;
                                    best_weight <= mean;
                                end
                                if (!second_trim && trim_sum != 0 && (trim_sum > 0 ? trim_rp != 3'd0 : trim_rp != 3'd7)) begin
                                    second_trim <= 1'b1;
                                    trim_rp <= trim_sum > 0 ? trim_rp - 3'd1 : trim_rp + 3'd1;
                                    weight <= mean;
                                    retrain_count <= '0;
                                    trim_sum <= '0;
                                    weight_sum <= '0;
                                    measure(W_LOOP, 1'b0);
                                    sub <= 4'd1;
                                end else
                                    sub <= 4'd5;
                            end
                            default: begin
                                trim_rp <= best_rp;
                                weight <= best_weight;
                                if (best_weight == 6'd0 || best_weight == 6'd63)
                                    fail(FAIL_WEIGHT);
                                else
                                    advance();
                            end
                        endcase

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
                            if (!far_request && !acknowledge_out && quiet == 6'd0 && far_trained && !weight_only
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
                                        loop_delay <= delay;
                                        if (moves_stale)
                                            tracking_moves <= 1'b1;
                                        else
                                            sub <= 4'd11;
                                    end else if (follower && far_request) begin
                                        request_out <= 1'b0;
                                        in_window <= 1'b0;
                                        pending <= 1'b1;
                                    end else if (state_timer >= 16'(REQUEST_LIMIT)) begin
                                        request_out <= 1'b0;
                                        in_window <= 1'b0;
                                        window_timeout <= 1'b1;
                                    end
                                4'd11: begin
                                    measure(W_TRACK, 1'b0);
                                    sub <= 4'd1;
                                end
                                4'd1: begin
                                    keep_correlations();
                                    if (parallel[half]) begin
                                        delay <= second_delay;
                                        measure(W_TRACK, 1'b0);
                                        sub <= 4'd5;
                                    end else
                                        sub <= 4'd6;
                                end
                                4'd5: begin
                                    delay <= loop_delay;
                                    sub <= 4'd6;
                                end
                                4'd6: begin
                                    accumulate();
                                    if (scan == 4'd7)
                                        sub <= 4'd7;
                                end
                                // a window moves a code only when its error exceeds the dead band, so that codes at
                                // their null do not random-walk from window to window
                                4'd7: begin
                                    for (int c = 0; c < 5; c++)
                                        if (free[c] && moving[c]) begin
                                            logic [1:0] direction;
                                            direction = c == 0 ? weight_dir : descend(gradient[c]);
                                            set_code(3'(c), code_of(3'(c)) + (direction == UP ? 9'sd1
                                                                              : direction == DOWN ? -9'sd1 : 9'sd0));
                                        end
                                    thr_mode <= THR_PROBE;
                                    upper <= 1'b0;
                                    measure(W_THRESH, 1'b0);
                                    sub <= 4'd2;
                                end
                                4'd2: begin
                                    if (hits[probe_slicer] > median_target(1'b0, upper, probe_slicer >= 3'd3 ? 32'(probe_slicer) - 3 : 32'(probe_slicer))) begin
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
                                    thr[probe_slicer] <= midway(window_low, window_high);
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

    // With the far end silent the residue has no spread of its own, so the parked middle slicers take a new code
    // each cycle, from 8 below the median to 7 above, drawn from a PRBS11 of their own. Their decisions then average
    // to a value in proportion to the residue, and each lag's correlation to the echo left there. A plain ramp
    // leaves a bias, because it correlates with our PRBS15 over a window.
    function automatic logic signed [7:0] park_dithered(input logic signed [7:0] median);
        return clamp_threshold(10'(median) + 10'({6'd0, dither[3:0]}) - 10'(DITHER_MID));
    endfunction

    // outputs
    always_comb begin
        for (int j = 0; j < 4; j++)
            taps_sm[j] = tap[j][5] ? {1'b1, 5'(-tap[j])} : {1'b0, 5'(tap[j])};
        for (int s = 0; s < 6; s++) begin
            logic signed [7:0] value;
            case (thr_mode)
                THR_SEARCH: value = search[s] ^ 8'h80;
                THR_PARK: value = weight_only && s % 3 == 1 ? park_dithered(median_high[s]) : median_high[s];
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
    assign count_lags = measure_enable && (op == OP_CURSOR || op == OP_MOVES || op == OP_LOOP || op == OP_RESIDUE
                                           || op == OP_TRIM || (op == OP_TRAINED && (sub == 4'd1 || sub == 4'd5)));
    assign check_prbs15 = far_prbs15;
    assign trained = program_op == OP_TRAINED && failure == 8'd0;
    assign trained_out = trained;
    assign rx_valid = trained && far_trained && !weight_only && !in_window && !acknowledge_out && !far_request
                      && quiet == 6'd0;
    assign cursor_lag = cursor;
    always_comb
        for (int j = 0; j < 4; j++)
            tap_lag[j] = lag_of[half][j];

endmodule
