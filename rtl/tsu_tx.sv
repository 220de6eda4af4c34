module tsu_tx (
    input  logic        clk1g,
    input  logic        rst1g_n,
    input  logic        tx_clk2g,
    input  logic        rst2g_n,
    input  logic        prbs15,
    output logic [15:0] sign,
    output logic [7:0]  txd_msb,
    output logic [7:0]  txd_lsb
);

    logic [3:0]  first7, second7;
    logic [7:0]  first15, second15;
    logic [15:0] word_msb, word_lsb, next_msb, next_lsb;
    logic [7:0]  next7;
    logic [15:0] next15;
    logic [7:0]  hold_msb, hold_lsb;

    // the first and second bits of the symbol pairs are generated as two streams, a few symbols at a time.
    // With b(n) = b(n-7) ^ b(n-6), first(i) = second(i-4) ^ first(i-3) and second(i) = first(i-3) ^ second(i-3).
    // With b(n) = b(n-15) ^ b(n-14) the lags are 8 and 7.
    always_comb begin
        logic [19:0] a7, b7;
        logic [23:0] a15, b15;
        a7 = {16'd0, first7};
        b7 = {16'd0, second7};
        a7[6:4] = b7[2:0] ^ a7[3:1];       b7[6:4] = a7[3:1] ^ b7[3:1];
        a7[9:7] = b7[5:3] ^ a7[6:4];       b7[9:7] = a7[6:4] ^ b7[6:4];
        a7[12:10] = b7[8:6] ^ a7[9:7];     b7[12:10] = a7[9:7] ^ b7[9:7];
        a7[15:13] = b7[11:9] ^ a7[12:10];  b7[15:13] = a7[12:10] ^ b7[12:10];
        a7[18:16] = b7[14:12] ^ a7[15:13]; b7[18:16] = a7[15:13] ^ b7[15:13];
        a7[19] = b7[15] ^ a7[16];          b7[19] = a7[16] ^ b7[16];
        a15 = {16'd0, first15};
        b15 = {16'd0, second15};
        a15[14:8] = b15[6:0] ^ a15[7:1];      b15[14:8] = a15[7:1] ^ b15[7:1];
        a15[21:15] = b15[13:7] ^ a15[14:8];   b15[21:15] = a15[14:8] ^ b15[14:8];
        a15[23:22] = b15[15:14] ^ a15[16:15]; b15[23:22] = a15[16:15] ^ b15[16:15];
        next7 = {b7[19:16], a7[19:16]};
        next15 = {b15[23:16], a15[23:16]};

        // Gray map, level 2 msb + lsb with msb the first bit and lsb the pair's parity
        next_msb = prbs15 ? a15[23:8] : a7[19:4];
        next_lsb = prbs15 ? a15[23:8] ^ b15[23:8] : a7[19:4] ^ b7[19:4];
    end

    always_ff @(posedge clk1g or negedge rst1g_n)
        if (!rst1g_n) begin
            first7 <= '1;
            second7 <= '1;
            first15 <= '1;
            second15 <= '1;
            word_msb <= '0;
            word_lsb <= '0;
        end else begin
            {second7, first7} <= next7;
            {second15, first15} <= next15;
            word_msb <= next_msb;
            word_lsb <= next_lsb;
        end

    assign sign = word_msb;

    // 2:1 to tx_clk2g, taking the word half a clk1g period after it changed
    always_ff @(posedge tx_clk2g or negedge rst2g_n)
        if (!rst2g_n) begin
            txd_msb <= '0;
            txd_lsb <= '0;
            hold_msb <= '0;
            hold_lsb <= '0;
        end else if (clk1g) begin
            txd_msb <= word_msb[7:0];
            txd_lsb <= word_lsb[7:0];
            hold_msb <= word_msb[15:8];
            hold_lsb <= word_lsb[15:8];
        end else begin
            txd_msb <= hold_msb;
            txd_lsb <= hold_lsb;
        end

endmodule
