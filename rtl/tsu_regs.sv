module tsu_regs (
    input  logic        clk1g,
    input  logic        rst_n,

    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [7:0]  bus_address,
    input  logic [31:0] bus_wdata,
    output logic [31:0] bus_rdata,

    output logic        restart,
    output logic        retrain,
    output logic        follower,
    output logic        ctle_long,
    output logic        track_enable,
    output logic        track_now,
    output logic        clear_counters,
    output logic        force_half,
    output logic        forced_half,
    output logic [2:0]  control_rp,
    output logic        far_prbs15,
    output logic        weight_only,
    output logic [15:0] track_interval,
    output logic [7:0]  coarse_skew,

    input  logic [3:0]  step,
    input  logic        trained,
    input  logic        rx_valid,
    input  logic [7:0]  failure,
    input  logic        window_timeout,
    input  logic        window_restore,
    input  logic        fifo_error,
    input  logic        bubble,
    input  logic [5:0]  weight,
    input  logic        half,
    input  logic [6:0]  delay,
    input  logic [2:0]  hyb_rp,
    input  logic [3:0][5:0] taps_sm,
    input  logic [5:0][7:0] thr_sm,
    input  logic [31:0] errors7,
    input  logic [31:0] errors15,
    input  logic [31:0] symbols,
    input  logic [5:0]  cursor_lag,
    input  logic [3:0][2:0] tap_lag,
    input  logic [15:0] windows_done
);

    localparam logic [7:0] CONTROL = 8'h00, TRACKING = 8'h04, STATUS = 8'h08, STICKY = 8'h0c,
                           CODES = 8'h10, TAPS = 8'h14, THRESHOLDS_LOW = 8'h18, THRESHOLDS_HIGH = 8'h1c,
                           ERRORS7 = 8'h20, ERRORS15 = 8'h24, SYMBOLS = 8'h28, LAGS = 8'h2c,
                           WINDOWS = 8'h30;

    logic [3:0] sticky;
    logic       write;

    assign write = bus_valid && bus_write;

    always_ff @(posedge clk1g or negedge rst_n)
        if (!rst_n) begin
            restart <= 1'b0;
            retrain <= 1'b0;
            follower <= 1'b0;
            ctle_long <= 1'b1;
            track_enable <= 1'b0;
            track_now <= 1'b0;
            clear_counters <= 1'b0;
            force_half <= 1'b0;
            forced_half <= 1'b0;
            control_rp <= 3'd4;
            far_prbs15 <= 1'b0;
            weight_only <= 1'b0;
            track_interval <= 16'h1000;
            coarse_skew <= '0;
            sticky <= '0;
            bus_rdata <= '0;
        end else begin
            restart <= write && bus_address == CONTROL && bus_wdata[0];
            track_now <= write && bus_address == CONTROL && bus_wdata[4];
            clear_counters <= write && bus_address == CONTROL && bus_wdata[5];
            retrain <= write && bus_address == CONTROL && bus_wdata[2] != ctle_long;

            if (write && bus_address == CONTROL) begin
                follower <= bus_wdata[1];
                ctle_long <= bus_wdata[2];
                track_enable <= bus_wdata[3];
                force_half <= bus_wdata[6];
                forced_half <= bus_wdata[7];
                control_rp <= bus_wdata[10:8];
                far_prbs15 <= bus_wdata[11];
                weight_only <= bus_wdata[12];
            end
            if (write && bus_address == TRACKING) begin
                track_interval <= bus_wdata[15:0];
                coarse_skew <= bus_wdata[23:16];
            end

            // sticky flags, write one to clear
            sticky <= (sticky & ~((write && bus_address == STICKY) ? bus_wdata[3:0] : 4'd0))
                    | {bubble & trained, fifo_error, window_restore, window_timeout};

            if (bus_valid && !bus_write)
                case (bus_address)
                    CONTROL: bus_rdata <= {19'd0, weight_only, far_prbs15, control_rp, forced_half, force_half, 2'd0,
                                           track_enable, ctle_long, follower, 1'b0};
                    TRACKING: bus_rdata <= {8'd0, coarse_skew, track_interval};
                    STATUS: bus_rdata <= {10'd0, cursor_lag, failure, 2'd0, rx_valid, trained, step};
                    STICKY: bus_rdata <= {28'd0, sticky};
                    CODES: bus_rdata <= {12'd0, ctle_long, hyb_rp, 1'b0, delay, 1'b0, half, weight};
                    TAPS: bus_rdata <= {2'd0, taps_sm[3], 2'd0, taps_sm[2], 2'd0, taps_sm[1], 2'd0, taps_sm[0]};
                    THRESHOLDS_LOW: bus_rdata <= {thr_sm[3], thr_sm[2], thr_sm[1], thr_sm[0]};
                    THRESHOLDS_HIGH: bus_rdata <= {16'd0, thr_sm[5], thr_sm[4]};
                    ERRORS7: bus_rdata <= errors7;
                    ERRORS15: bus_rdata <= errors15;
                    SYMBOLS: bus_rdata <= symbols;
                    LAGS: bus_rdata <= {9'd0, tap_lag[3], 1'b0, tap_lag[2], 1'b0, tap_lag[1], 1'b0, tap_lag[0],
                                        2'd0, cursor_lag};
                    WINDOWS: bus_rdata <= {16'd0, windows_done};
                    default: bus_rdata <= '0;
                endcase
        end

endmodule
