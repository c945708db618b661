// MASH 1-1-1 modulus control and N register

`timescale 1ps / 1ps

module dobet_sdm (
    input  logic        clk_sdm,
    input  logic        clk_n,
    input  logic        rst_n,
    input  logic [8:0]  n,
    input  logic [19:0] frac,
    input  logic        frac_en,
    input  logic [1:0]  order,
    input  logic        dither_en,
    output logic [8:0]  n_frac,
    output logic        swallow_frac,
    output logic        use_frac,
    output logic        frac_err
);

    localparam logic [22:0] LFSR_SEED = 23'h5a3c96;

    logic [1:0]  order_used;
    logic        in_range;
    logic        active;
    logic        dither;
    logic [20:0] sum1, sum2, sum3;
    logic [19:0] acc1, acc2, acc3;
    logic        c1, c2, c3;
    logic        c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2;
    logic [22:0] lfsr;
    logic signed [3:0] y;
    logic signed [10:0] n_next;
    logic [8:0]  n_held;
    logic [8:0]  n_loaded;

    // Order 0 runs as order 3
    assign order_used = (order == 2'd0) ? 2'd3 : order;

    // N_int range of each order: N_int + y stays in 64..511 for y in
    // 0..1 (order 1), -1..2 (order 2) and -3..4 (order 3)
    always_comb begin
        case (order_used)
            2'd1:    in_range = n >= 9'd64 && n <= 9'd510;
            2'd2:    in_range = n >= 9'd65 && n <= 9'd509;
            default: in_range = n >= 9'd67 && n <= 9'd507;
        endcase
    end

    assign active = frac_en && in_range;

    // Three accumulators, a register between stages: each adds the residue
    // the stage before held at the last update. The dither bit is the first
    // carry-in, so F + d never wraps at F = 2^20 - 1.
    assign dither = dither_en && lfsr[22];
    assign sum1 = {1'b0, acc1} + {1'b0, frac} + {20'd0, dither};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    // Combiner with matched delays: y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3
    always_comb begin
        y = $signed({3'b000, c1_d2});
        if (order_used != 2'd1)
            y = y + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2});
        if (order_used == 2'd3)
            y = y + $signed({3'b000, c3}) - $signed({2'b00, c3_d1, 1'b0}) + $signed({3'b000, c3_d2});
    end

    assign n_next = $signed({2'b00, n}) + y;

    // N register's next value: N_int + y, N_int as the counters take it (64
    // below 64) out of range, and 0 in integer mode so that the counters'
    // load mux is an AND-OR
    assign n_held   = (n[8:6] == 3'd0) ? 9'd64 : n;
    assign n_loaded = !frac_en ? 9'd0 : active ? n_next[8:0] : n_held;

    // Modulator: advances once a period; cleared while it is off or N_int is
    // outside the order's range
    always_ff @(posedge clk_sdm or negedge rst_n) begin
        if (!rst_n) begin
            {acc1, acc2, acc3} <= '0;
            {c1, c2, c3} <= '0;
            {c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2} <= '0;
            lfsr <= LFSR_SEED;
        end else if (!active) begin
            {acc1, acc2, acc3} <= '0;
            {c1, c2, c3} <= '0;
            {c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2} <= '0;
            lfsr <= LFSR_SEED;
        end else begin
            {c1, acc1} <= sum1;
            {c2, acc2} <= sum2;
            {c3, acc3} <= sum3;
            {c1_d2, c1_d1} <= {c1_d1, c1};
            {c2_d2, c2_d1} <= {c2_d1, c2};
            {c3_d2, c3_d1} <= {c3_d1, c3};
            // x^23 + x^18 + 1
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
        end
    end

    // N register: its own lightly loaded gate keeps its edge early, since its
    // path into the counters is timed in one fp cycle
    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n) begin
            n_frac       <= 9'd0;
            swallow_frac <= 1'b0;
            use_frac     <= 1'b0;
            frac_err     <= 1'b0;
        end else begin
            n_frac       <= n_loaded;
            swallow_frac <= n_loaded[2:0] != 3'd0;
            use_frac     <= frac_en;
            frac_err     <= frac_en && !in_range;
        end
    end

endmodule
