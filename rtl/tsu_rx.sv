module tsu_rx (
    input  logic        rx_clk2g,
    input  logic        rstrx_n,
    input  logic [23:0] rxd,
    input  logic        clk1g,
    input  logic        rst1g_n,
    output logic        valid,
    output logic [47:0] slices,
    output logic        bubble,
    output logic        fifo_error
);

    logic [23:0] rxd_q, first;
    logic        pair;
    logic [47:0] entry [0:3];
    logic [2:0]  wptr, wgray, wsync1, wsync2, rptr, wbin;
    logic        started;
    logic [47:0] head, bubbles;

    // rx 2:1 and fifo write
    always_ff @(posedge rx_clk2g or negedge rstrx_n)
        if (!rstrx_n) begin
            rxd_q <= '0;
            first <= '0;
            pair <= 1'b0;
            wptr <= '0;
            wgray <= '0;
        end else begin
            rxd_q <= rxd;
            pair <= ~pair;
            if (!pair)
                first <= rxd_q;
            else begin
                entry[wptr[1:0]] <= {rxd_q, first};
                wptr <= wptr + 3'd1;
                wgray <= (wptr + 3'd1) ^ ((wptr + 3'd1) >> 1);
            end
        end

    // a bubble is a middle decision without the low one, or a high without the middle
    assign head = entry[rptr[1:0]];
    assign bubbles = ((head >> 1) & ~head | (head >> 2) & ~(head >> 1)) & {16{3'b001}};

    // mesochronous crossing into clk1g
    assign wbin = {wsync2[2], wsync2[2] ^ wsync2[1], wsync2[2] ^ wsync2[1] ^ wsync2[0]};

    always_ff @(posedge clk1g or negedge rst1g_n)
        if (!rst1g_n) begin
            wsync1 <= '0;
            wsync2 <= '0;
            rptr <= '0;
            started <= 1'b0;
            valid <= 1'b0;
            slices <= '0;
            bubble <= 1'b0;
            fifo_error <= 1'b0;
        end else begin
            wsync1 <= wgray;
            wsync2 <= wsync1;
            valid <= 1'b0;
            bubble <= 1'b0;
            if (!started)
                started <= (wbin - rptr) >= 3'd2;
            else if (wbin != rptr) begin
                slices <= head;
                bubble <= |bubbles;
                rptr <= rptr + 3'd1;
                valid <= 1'b1;
            end else
                fifo_error <= 1'b1;
        end

endmodule
