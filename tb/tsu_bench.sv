`timescale 1ps / 1ps

module tsu_bench #(
    parameter int ENDS = 2
) (
    input  logic [ENDS-1:0]      rst_n,
    input  logic                 joined,
    input  logic [48*ENDS-1:0]   rx_pair,
    input  logic [ENDS-1:0]      bus_valid,
    input  logic                 bus_write,
    input  logic [7:0]           bus_address,
    input  logic [31:0]          bus_wdata,
    output logic [32*ENDS-1:0]   bus_rdata,
    output logic [32*ENDS-1:0]   tx_pair,
    output logic [89*ENDS-1:0]   codes,
    output logic [ENDS-1:0]      trained,
    output logic [ENDS-1:0]      rx_valid,
    output logic [ENDS-1:0]      request,
    output logic [ENDS-1:0]      acknowledge,
    output logic                 tx_clk2g,
    output logic                 rx_clk2g,
    output logic                 clk1g,
    output logic                 exchange
);

    logic [ENDS-1:0] clocks1g, sb_trained, far_trained, far_request, far_acknowledge, bench_acknowledge;
    logic [16*ENDS-1:0] txd, txd_last;
    logic [24*ENDS-1:0] rxd;
    logic second = 1'b0;

    // 2 GHz clocks, the receive clock lagging by a fixed skew. Its edge stands for any capture within a
    // tx_clk2g period, because the logic's receive stages and FIFO then meet the same clk1g edges.
    initial begin
        tx_clk2g = 1'b0;
        forever #250 tx_clk2g = ~tx_clk2g;
    end

    initial begin
        rx_clk2g = 1'b0;
        #170;
        forever #250 rx_clk2g = ~rx_clk2g;
    end

    assign clk1g = clocks1g[0];

    // Word pairs, two 2 GHz words an end each way per clk1g cycle. The bench trades them 50 ps after the
    // tx_clk2g edge where clk1g falls, once both words of the pair are launched. The first rx word of a
    // pair reaches rxd at once, ahead of the receive clock's next edge, and the second at the next tx_clk2g
    // edge, so each is captured in the tx_clk2g period after its own word's launch.
    initial exchange = 1'b0;

    always @(negedge clk1g) begin
        #50 exchange = 1'b1;
        #250 exchange = 1'b0;
    end

    always_ff @(posedge tx_clk2g) begin
        txd_last <= txd;
        second <= !clk1g;
    end

    for (genvar e = 0; e < ENDS; e++) begin : pair
        assign tx_pair[32 * e +: 32] = {txd[16 * e +: 16], txd_last[16 * e +: 16]};
        assign rxd[24 * e +: 24] = second ? rx_pair[48 * e + 24 +: 24] : rx_pair[48 * e +: 24];
    end

    // a bench far end grants every window request a cycle later
    initial bench_acknowledge = '0;

    always_ff @(posedge clk1g)
        bench_acknowledge <= request & rst_n;

    // ends 0 and 1 face each other when joined
    always_comb begin
        far_trained = '1;
        far_request = '0;
        far_acknowledge = bench_acknowledge;
        if (joined && ENDS > 1) begin
            far_trained[1:0] = {sb_trained[0], sb_trained[1]};
            far_request[1:0] = {request[0], request[1]};
            far_acknowledge[1:0] = {acknowledge[0], acknowledge[1]};
        end
    end

    for (genvar e = 0; e < ENDS; e++) begin : lane
        tsu_logic dut (
            .rst_n(rst_n[e]), .tx_clk2g, .rx_clk2g, .clk1g(clocks1g[e]),
            .txd_msb(txd[16 * e +: 8]), .txd_lsb(txd[16 * e + 8 +: 8]), .rxd(rxd[24 * e +: 24]),
            .hyb_w(codes[89 * e +: 6]), .hyb_rp(codes[89 * e + 86 +: 3]), .ctle_long(),
            .fir_c0(codes[89 * e + 6 +: 6]), .fir_c1(codes[89 * e + 12 +: 6]),
            .fir_c2(codes[89 * e + 18 +: 6]), .fir_c3(codes[89 * e + 24 +: 6]),
            .fir_half(codes[89 * e + 30]),
            .thr0(codes[89 * e + 31 +: 8]), .thr1(codes[89 * e + 39 +: 8]), .thr2(codes[89 * e + 47 +: 8]),
            .thr3(codes[89 * e + 55 +: 8]), .thr4(codes[89 * e + 63 +: 8]), .thr5(codes[89 * e + 71 +: 8]),
            .ckdly(codes[89 * e + 79 +: 7]),
            .bus_valid(bus_valid[e]), .bus_write, .bus_address, .bus_wdata, .bus_rdata(bus_rdata[32 * e +: 32]),
            .trained(trained[e]), .rx_valid(rx_valid[e]),
            .sb_trained(sb_trained[e]), .sb_request(request[e]), .sb_acknowledge(acknowledge[e]),
            .far_trained(far_trained[e]), .far_request(far_request[e]), .far_acknowledge(far_acknowledge[e])
        );
    end

endmodule
