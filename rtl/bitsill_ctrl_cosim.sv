`timescale 1ns / 1ps

// one vector each way, because vlnggen reorders the ports of the cosimulated module
module bitsill_ctrl_cosim (
    input  logic [5:0]  pins_in,
    output logic [26:0] pins_out
);

    logic clk, rst_n, osr, bs;
    logic [1:0] tm;
    logic rsti, chop, short, callow, fallow, eof, drdy, ovr, dosr;
    logic [1:0] dtm;
    logic [15:0] dout;

    assign {clk, rst_n, osr, tm, bs} = pins_in;
    assign pins_out = {rsti, chop, short, callow, fallow, eof, drdy, ovr, dtm, dosr, dout};

    bitsill_ctrl controller (
        .clk, .rst_n, .osr, .tm, .bs,
        .rsti, .chop, .short, .callow, .fallow, .eof,
        .dout, .dtm, .dosr, .drdy, .ovr
    );

endmodule
