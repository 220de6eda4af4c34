module tsu_prbs_check (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [47:0] slices,
    input  logic        window_clear,
    input  logic        window_enable,
    input  logic        window_prbs15,
    input  logic        count_enable,
    input  logic        count_clear,
    output logic [15:0] window_errors,
    output logic [31:0] errors7,
    output logic [31:0] errors15,
    output logic [31:0] symbols
);

    localparam logic [95:0] FIRST = {32{3'b001}};

    logic [47:0] previous;
    logic [6:0]  count7, count15, count;

    function automatic logic [6:0] ones(input logic [63:0] flags);
        logic [63:0] x;
        x = flags - ((flags >> 1) & 64'h5555555555555555);
        x = (x & 64'h3333333333333333) + ((x >> 2) & 64'h3333333333333333);
        x = (x + (x >> 4)) & 64'h0f0f0f0f0f0f0f0f;
        x = x + (x >> 8);
        x = x + (x >> 16);
        x = x + (x >> 32);
        return x[6:0];
    endfunction

    // symbol i of the last two words sits at bit 3i, its first bit being the middle decision and its second
    // the low decision xor the high one. Every bit is checked against the bits 7 and 6 (15 and 14) before
    // it, which for pairs means symbols 3 and 4 back (7 and 8).
    always_comb begin
        logic [95:0] run, first, second, even7, odd7, even15, odd15;
        {run, first, second, even7, odd7, even15, odd15} = '0;
        count7 = '0;
        count15 = '0;
        if (window_enable || count_enable) begin
            run = {slices, previous};
            first = (run >> 1) & FIRST;
            second = (run ^ (run >> 2)) & FIRST;
            even7 = first ^ (second << 12) ^ (first << 9);
            odd7 = second ^ (first << 9) ^ (second << 9);
            even15 = first ^ (second << 24) ^ (first << 21);
            odd15 = second ^ (first << 21) ^ (second << 21);
            count7 = ones({16'd0, even7[95:48] | (odd7[95:48] << 1)});
            count15 = ones({16'd0, even15[95:48] | (odd15[95:48] << 1)});
        end
        count = window_prbs15 ? count15 : count7;
    end

    always_ff @(posedge clk1g or negedge rst_n)
        if (!rst_n) begin
            previous <= '0;
            window_errors <= '0;
            errors7 <= '0;
            errors15 <= '0;
            symbols <= '0;
        end else begin
            if (valid)
                previous <= slices;

            if (window_clear)
                window_errors <= '0;
            else if (valid && window_enable && window_errors < 16'hff80)
                window_errors <= window_errors + 16'(count);

            if (count_clear) begin
                errors7 <= '0;
                errors15 <= '0;
                symbols <= '0;
            end else if (valid && count_enable) begin
                if (errors7 < 32'hffffff80)
                    errors7 <= errors7 + 32'(count7);
                if (errors15 < 32'hffffff80)
                    errors15 <= errors15 + 32'(count15);
                if (symbols < 32'hfffffff0)
                    symbols <= symbols + 32'd16;
            end
        end

endmodule
