// Divider logic for ngspice d_cosim

`timescale 1ps / 1ps

// Split the bridge's vector over two ports
// The Icarus bridge passes at most 32 bits a port: the nodes of the one
// d_cosim input vector fill the ports in order, most significant bit first.
// So list them as {dither_en, order[1:0], frac_en, frac[19:0], n[8:0],
// rst_n, clk} and the outputs as {tc, mc} in the instance line.
module dobet_logic_cosim (
    input  logic [23:0] mode,
    input  logic [10:0] din,
    output logic [1:0]  dout
);

    dobet_logic logic_top (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .n         (din[10:2]),
        .frac      (mode[19:0]),
        .frac_en   (mode[20]),
        .order     (mode[22:21]),
        .dither_en (mode[23]),
        .mc        (dout[0]),
        .tc        (dout[1]),
        .frac_err  ()
    );

endmodule
