module tsu_logic #(
    parameter int LAG_MIN = 12
) (
    input  logic        rst_n,
    input  logic        tx_clk2g,
    input  logic        rx_clk2g,
    output logic        clk1g,

    output logic [7:0]  txd_msb,
    output logic [7:0]  txd_lsb,
    input  logic [23:0] rxd,

    output logic [5:0]  hyb_w,
    output logic [2:0]  hyb_rp,
    output logic        ctle_long,
    output logic [5:0]  fir_c0,
    output logic [5:0]  fir_c1,
    output logic [5:0]  fir_c2,
    output logic [5:0]  fir_c3,
    output logic        fir_half,
    output logic [7:0]  thr0,
    output logic [7:0]  thr1,
    output logic [7:0]  thr2,
    output logic [7:0]  thr3,
    output logic [7:0]  thr4,
    output logic [7:0]  thr5,
    output logic [6:0]  ckdly,

    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [7:0]  bus_address,
    input  logic [31:0] bus_wdata,
    output logic [31:0] bus_rdata,

    output logic        trained,
    output logic        rx_valid,
    output logic        sb_trained,
    output logic        sb_request,
    output logic        sb_acknowledge,
    input  logic        far_trained,
    input  logic        far_request,
    input  logic        far_acknowledge
);

    logic [1:0]  sync2g, sync1g, syncrx;
    logic        rst2g_n, rst1g_n, rstrx_n;
    logic [2:0]  far_sync;

    logic [15:0] sign;
    logic        tx_prbs15;
    logic        word_valid, bubble, fifo_error;
    logic [47:0] slices;
    logic [5:0][15:0] hits;
    logic [7:0][15:0] corr;
    logic [15:0] window_errors;
    logic [31:0] errors7, errors15, symbols;

    logic        measure_clear, measure_enable, count_hits, count_lags, measure_subtract, check_prbs15;
    logic [5:0]  lag_select;
    logic [3:0][5:0] taps_sm;
    logic [5:0][7:0] thr_sm;
    logic [3:0]  step;
    logic [7:0]  failure;
    logic        window_timeout, window_restore;
    logic [5:0]  cursor_lag;
    logic [3:0][2:0] tap_lag;
    logic [15:0] windows_done;

    logic        restart, retrain, follower, track_enable, track_now, clear_counters;
    logic        force_half, forced_half, far_prbs15, weight_only;
    logic [2:0]  control_rp, trim_rp;
    logic [15:0] track_interval;
    logic [7:0]  coarse_skew;

    // reset release per clock
    always_ff @(posedge tx_clk2g or negedge rst_n)
        if (!rst_n) sync2g <= '0;
        else sync2g <= {sync2g[0], 1'b1};
    assign rst2g_n = sync2g[1];

    always_ff @(posedge tx_clk2g or negedge rst2g_n)
        if (!rst2g_n) clk1g <= 1'b0;
        else clk1g <= ~clk1g;

    always_ff @(posedge clk1g or negedge rst_n)
        if (!rst_n) sync1g <= '0;
        else sync1g <= {sync1g[0], 1'b1};
    assign rst1g_n = sync1g[1];

    always_ff @(posedge rx_clk2g or negedge rst_n)
        if (!rst_n) syncrx <= '0;
        else syncrx <= {syncrx[0], 1'b1};
    assign rstrx_n = syncrx[1];

    // sideband inputs come from the far end's clock
    always_ff @(posedge clk1g or negedge rst1g_n)
        if (!rst1g_n) far_sync <= '0;
        else far_sync <= {far_trained, far_request, far_acknowledge};

    tsu_tx tx (
        .clk1g, .rst1g_n, .tx_clk2g, .rst2g_n, .prbs15(tx_prbs15), .sign, .txd_msb, .txd_lsb
    );

    tsu_rx rx (
        .rx_clk2g, .rstrx_n, .rxd, .clk1g, .rst1g_n, .valid(word_valid), .slices, .bubble, .fifo_error
    );

    tsu_prbs_check check (
        .clk1g, .rst_n(rst1g_n), .valid(word_valid), .slices, .window_clear(measure_clear),
        .window_enable(measure_enable), .window_prbs15(check_prbs15), .count_enable(rx_valid),
        .count_clear(clear_counters), .window_errors, .errors7, .errors15, .symbols
    );

    tsu_occupancy #(.LAG_MIN(LAG_MIN)) occupancy (
        .clk1g, .rst_n(rst1g_n), .valid(word_valid), .slices, .sign, .clear(measure_clear),
        .count_hits, .count_lags, .subtract(measure_subtract), .lag_select, .hits, .corr
    );

    tsu_train train (
        .clk1g, .rst_n(rst1g_n), .restart, .retrain, .follower, .far_prbs15, .force_half, .forced_half,
        .coarse_skew, .weight_only, .control_rp, .track_enable, .track_now, .track_interval, .hits, .corr, .window_errors,
        .far_trained(far_sync[2]), .far_request(far_sync[1]), .far_acknowledge(far_sync[0]),
        .trained_out(sb_trained), .request_out(sb_request), .acknowledge_out(sb_acknowledge),
        .measure_clear, .measure_enable, .count_hits, .count_lags, .measure_subtract, .lag_select, .check_prbs15, .tx_prbs15,
        .weight(hyb_w), .taps_sm, .half(fir_half), .thr_sm, .delay(ckdly), .trim_rp, .step, .failure, .trained,
        .rx_valid, .window_timeout, .window_restore, .cursor_lag, .tap_lag, .windows_done
    );

    tsu_regs regs (
        .clk1g, .rst_n(rst1g_n), .bus_valid, .bus_write, .bus_address, .bus_wdata, .bus_rdata,
        .restart, .retrain, .follower, .ctle_long, .track_enable, .track_now, .clear_counters,
        .force_half, .forced_half, .control_rp, .far_prbs15, .weight_only, .track_interval, .coarse_skew,
        .step, .trained, .rx_valid, .failure, .window_timeout, .window_restore, .fifo_error, .bubble,
        .weight(hyb_w), .half(fir_half), .delay(ckdly), .hyb_rp, .taps_sm, .thr_sm, .errors7, .errors15, .symbols,
        .cursor_lag, .tap_lag, .windows_done
    );

    // the trim trained with the far end silent replaces the register's code
    assign hyb_rp = weight_only ? trim_rp : control_rp;
    assign {fir_c3, fir_c2, fir_c1, fir_c0} = taps_sm;
    assign {thr5, thr4, thr3, thr2, thr1, thr0} = thr_sm;

endmodule
