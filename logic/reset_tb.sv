// Reset test of dobet_logic: every input and register starts unknown; count X or Z on the outputs

`timescale 1ps / 1ps

module dobet_logic_reset_tb;

    localparam int HALF = 5000;    // fp half period, ps (the RTL has no delays)
    localparam int CYCLES = 300;   // fp cycles run after each release and each change

    // inputs start unknown: no initial value
    logic        clk;
    logic        rst_n;
    logic [8:0]  n;
    logic [19:0] frac;
    logic        frac_en;
    logic [1:0]  order;
    logic        dither_en;
    logic        mc;
    logic        tc;
    logic        frac_err;
    logic        clock_on = 1'b0;
    logic        sampling = 1'b0;
    logic        after_release = 1'b0;
    int          samples = 0;
    int          unknown_held = 0;
    int          unknown_after = 0;

    dobet_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .n         (n),
        .frac      (frac),
        .frac_en   (frac_en),
        .order     (order),
        .dither_en (dither_en),
        .mc        (mc),
        .tc        (tc),
        .frac_err  (frac_err)
    );

    // every output of the block
    wire [2:0] outputs = {frac_err, tc, mc};

    task automatic sample();
        samples++;
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (after_release) unknown_after++;
                else               unknown_held++;
                if (unknown_held + unknown_after <= 10)
                    $display("reset_tb: unknown output: {frac_err, tc, mc} = %b at %0t ps", outputs, $time);
            end
    endtask

    always begin
        wait (clock_on);
        #HALF clk = ~clk;
    end

    // sample in the middle of every fp phase, away from the edges
    always @(clk)
        if (sampling) begin
            #(HALF / 2);
            sample();
        end

    initial begin
        // power-up: clock, reset and the other inputs unknown
        #(4 * HALF);
        // reset asserted while the clock and the other inputs are still unknown: the outputs must
        // clear at once
        rst_n = 1'b0;
        #(HALF / 2);
        sampling = 1'b1;
        sample();
        #(HALF / 2);
        clk = 1'b0;
        clock_on = 1'b1;
        // the clock runs under reset; the other inputs are written some cycles later, in
        // fractional mode, so that the modulator runs from the first release
        repeat (4) @(posedge clk);
        @(negedge clk) begin
            n = 9'd100;
            frac = 20'h5a3c7;
            frac_en = 1'b1;
            order = 2'd3;
            dither_en = 1'b1;
        end
        repeat (4) @(posedge clk);
        // release in the low phase, away from the edges and the sampling instants
        @(negedge clk);
        #(HALF / 4);
        rst_n = 1'b1;
        after_release = 1'b1;
        repeat (CYCLES) @(posedge clk);
        // integer mode at another N
        @(negedge clk) begin
            n = 9'd500;
            frac_en = 1'b0;
        end
        repeat (CYCLES + 3) @(posedge clk);
        // fractional mode again, at another N, word and order
        @(negedge clk) begin
            n = 9'd200;
            frac = 20'hfffff;
            frac_en = 1'b1;
            order = 2'd2;
        end
        repeat (CYCLES + 5) @(posedge clk);
        // reset in mid-count (high phase), held through two rising edges, released in fractional mode
        #(HALF / 4);
        rst_n = 1'b0;
        after_release = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(HALF / 4);
        rst_n = 1'b1;
        after_release = 1'b1;
        repeat (CYCLES) @(posedge clk);
        #(HALF / 2 + 1);
        $display("reset_tb: done: %0d samples of %0d outputs, %0d unknown under reset, %0d unknown after release",
                 samples, $bits(outputs), unknown_held, unknown_after);
        $finish;
    end

endmodule
