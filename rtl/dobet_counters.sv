// Pulse-swallow counters

`timescale 1ps / 1ps

module dobet_counters (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] n,
    input  logic [8:0] n_frac,
    input  logic       swallow_frac,
    input  logic       use_frac,
    output logic       mc,
    output logic       tc
);

    logic       n_below_64;
    logic [5:0] program_load;
    logic [2:0] swallow_load;
    logic [5:0] program_reload;
    logic [2:0] swallow_reload;
    logic       swallow_reload_any;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] program_count;
    logic [2:0] swallow_count;
    logic [5:0] program_next;
    logic [2:0] swallow_next;

    // N = 8P + S. N below 64 (P < 8) is taken as 64: P = 8, S = 0 (doc/counters.md),
    // so that P is never 0 (a wrap to 64 fp cycles) nor below S (swallowing cut short).
    assign n_below_64   = n[8:6] == 3'd0;
    assign program_load = n_below_64 ? 6'd8 : n[8:3];
    assign swallow_load = n_below_64 ? 3'd0 : n[2:0];

    // Load mux: in fractional mode the N register, already within 64..511.
    // Its path from the gated clock is timed in one fp cycle, so it is an
    // AND-OR: the N register reads 0 while use_frac = 0, and swallow_frac
    // says whether its S is nonzero.
    assign program_reload     = n_frac[8:3] | (use_frac ? 6'd0 : program_load);
    assign swallow_reload     = n_frac[2:0] | (use_frac ? 3'd0 : swallow_load);
    assign swallow_reload_any = swallow_frac | (!use_frac && swallow_load != 3'd0);

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Count the fp cycles of the coming period
    // program_count holds the cycles left in the period, this one included,
    // so a count of 1 marks the last cycle and the next edge reloads.
    always_comb begin
        if (program_count == 6'd1) begin
            program_next  = program_reload;
            swallow_next  = swallow_reload;
        end else begin
            program_next  = program_count - 6'd1;
            swallow_next  = (swallow_count == 3'd0) ? 3'd0 : swallow_count - 3'd1;
        end
    end

    // Register counts and outputs together
    // mc and tc are registered from the next state, so the edge that starts
    // an fp cycle sets the values that belong to that same cycle. Both are
    // decoded from the present counts rather than through the next-state mux:
    // the load is at least 8, so the next count is 1 only when this one is 2,
    // and the next swallow count is nonzero only at a reload with S > 0 or
    // when this one is above 1. That keeps the reload mux off their paths
    // (the slow corner of the counters' flow).
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            program_count <= 6'd1;
            swallow_count <= 3'd0;
            mc            <= 1'b0;
            tc            <= 1'b0;
        end else begin
            program_count <= program_next;
            swallow_count <= swallow_next;
            mc            <= (program_count == 6'd1) ? swallow_reload_any : (swallow_count > 3'd1);
            tc            <= program_count == 6'd2;
        end
    end

endmodule
