// Counters for ngspice d_cosim

`timescale 1ps / 1ps

// Pack the ports into one vector each way
// The Icarus bridge maps the first node of a d_cosim vector to the most
// significant bit, so list the nodes as din = {n[8:0], rst_n, clk} and
// dout = {tc, mc} in the instance line.
module dobet_counters_cosim (
    input  logic [10:0] din,
    output logic [1:0]  dout
);

    dobet_counters counters (
        .clk   (din[0]),
        .rst_n (din[1]),
        .n     (din[10:2]),
        .mc    (dout[0]),
        .tc    (dout[1])
    );

endmodule
