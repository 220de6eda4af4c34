module tsu_occupancy #(
    parameter int LAG_MIN = 12
) (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [47:0] slices,
    input  logic [15:0] sign,
    input  logic        clear,
    input  logic        count_hits,
    input  logic        count_lags,
    input  logic        subtract,
    input  logic [5:0]  lag_select,
    output logic [5:0][15:0] hits,
    output logic [7:0][15:0] corr
);

    localparam int DEPTH = LAG_MIN + 63 + 23;
    localparam logic [47:0] SYMBOL = {16{3'b001}};

    // our symbol signs, age a at bit DEPTH-1-a (age 0 is the last symbol of a word)
    logic [DEPTH-1:0] history;
    logic [22:0]      lagged;
    logic [5:0][3:0]  word_hits;
    logic [7:0][15:0] product;

    always_ff @(posedge clk1g or negedge rst_n)
        if (!rst_n)
            history <= '0;
        else
            history <= {sign, history[DEPTH-1:16]};

    // signs at ages 22 + lag down to lag, lag being the first of the eight lags
    assign lagged = history[DEPTH - 23 - LAG_MIN - lag_select +: 23];

    // hits of each slicer in this word
    always_comb begin
        logic [47:0] x;
        x = '0;
        word_hits = '0;
        if (count_hits)
            for (int s = 0; s < 6; s++) begin
                x = slices >> s;
                x = (x & 48'o0001_0001_0001_0001) + ((x >> 6) & 48'o0001_0001_0001_0001);
                x = (x & 48'o00000007_00000007) + ((x >> 12) & 48'o00000007_00000007);
                word_hits[s] = 4'((x & 48'hf) + ((x >> 24) & 48'hf));
            end
    end

    // every symbol adds (2s - 1)(2h - 3) for our sign s at the lag and its hit count h, which sums to
    // 4 (hits where our sign is positive) - 2 (all hits) - 6 (positive signs) + 48 over a word
    always_comb begin
        logic [47:0] levels, x;
        logic [68:0] spread;
        logic [15:0] total, positive;
        product = '0;
        {levels, x, spread, total, positive} = '0;
        if (count_lags) begin
            levels = (slices & SYMBOL) + ((slices >> 1) & SYMBOL) + ((slices >> 2) & SYMBOL);
            x = (levels & 48'o0707_0707_0707_0707) + ((levels >> 3) & 48'o0707_0707_0707_0707);
            x = (x & 48'o0077_0077_0077_0077) + ((x >> 6) & 48'o0077_0077_0077_0077);
            x = (x & 48'o00007777_00007777) + ((x >> 12) & 48'o00007777_00007777);
            total = 16'((x & 48'hffffff) + (x >> 24));
            spread = {1'b0, {2{lagged[22]}}, 1'b0, {2{lagged[21]}}, 1'b0, {2{lagged[20]}}, 1'b0, {2{lagged[19]}},
                      1'b0, {2{lagged[18]}}, 1'b0, {2{lagged[17]}}, 1'b0, {2{lagged[16]}}, 1'b0, {2{lagged[15]}},
                      1'b0, {2{lagged[14]}}, 1'b0, {2{lagged[13]}}, 1'b0, {2{lagged[12]}}, 1'b0, {2{lagged[11]}},
                      1'b0, {2{lagged[10]}}, 1'b0, {2{lagged[9]}}, 1'b0, {2{lagged[8]}}, 1'b0, {2{lagged[7]}},
                      1'b0, {2{lagged[6]}}, 1'b0, {2{lagged[5]}}, 1'b0, {2{lagged[4]}}, 1'b0, {2{lagged[3]}},
                      1'b0, {2{lagged[2]}}, 1'b0, {2{lagged[1]}}, 1'b0, {2{lagged[0]}}};
            x = 48'(spread >> 21) & SYMBOL;
            x = (x & 48'o0707_0707_0707_0707) + ((x >> 3) & 48'o0707_0707_0707_0707);
            x = (x & 48'o0077_0077_0077_0077) + ((x >> 6) & 48'o0077_0077_0077_0077);
            x = (x & 48'o00007777_00007777) + ((x >> 12) & 48'o00007777_00007777);
            positive = 16'((x & 48'hffffff) + (x >> 24));
            for (int k = 0; k < 8; k++) begin
                if (k != 0)
                    positive = positive + 16'(lagged[7 - k]) - 16'(lagged[23 - k]);
                x = levels & 48'(spread >> (21 - 3 * k));
                x = (x & 48'o0707_0707_0707_0707) + ((x >> 3) & 48'o0707_0707_0707_0707);
                x = (x & 48'o0077_0077_0077_0077) + ((x >> 6) & 48'o0077_0077_0077_0077);
                x = (x & 48'o00007777_00007777) + ((x >> 12) & 48'o00007777_00007777);
                product[k] = 16'(((x & 48'hffffff) + (x >> 24)) << 2) - (total << 1) - 16'd6 * positive + 16'd48;
            end
        end
    end

    always_ff @(posedge clk1g or negedge rst_n)
        if (!rst_n) begin
            hits <= '0;
            corr <= '0;
        end else if (clear) begin
            hits <= '0;
            corr <= '0;
        end else if (valid) begin
            if (count_hits)
                for (int s = 0; s < 6; s++)
                    hits[s] <= hits[s] + 16'(word_hits[s]);
            if (count_lags)
                for (int k = 0; k < 8; k++)
                    corr[k] <= subtract ? corr[k] - product[k] : corr[k] + product[k];
        end

endmodule
