`timescale 1ns / 1ps

module tb_pins;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        osr = 1'b0;
    logic [1:0]  tm = 2'b00;
    logic        bs = 1'b0;
    logic        rsti, chop, short, callow, fallow, eof, dosr, drdy, ovr;
    logic [15:0] dout;
    logic [1:0]  dtm;

    bitsill_ctrl dut (
        .clk, .rst_n, .osr, .tm, .bs,
        .rsti, .chop, .short, .callow, .fallow, .eof,
        .dout, .dtm, .dosr, .drdy, .ovr
    );

    // lines "TIME_NS 0 CLK RST_N OSR TM BS" set the inputs, "TIME_NS 1" prints the outputs
    string path;
    int file, fields, kind, samples;
    longint time_ns;
    int values[5];

    initial begin
        if (!$value$plusargs("events=%s", path)) $fatal(1, "+events=FILE is needed");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        samples = 0;
        while ($fscanf(file, "%d %d", time_ns, kind) == 2) begin
            if (time_ns < $time) $fatal(1, "events out of order at %0d ns", time_ns);
            #(time_ns - $time);
            if (kind == 0) begin
                fields = $fscanf(file, "%d %d %d %d %d", values[0], values[1], values[2], values[3], values[4]);
                if (fields != 5) $fatal(1, "event at %0d ns is garbled", time_ns);
                {clk, rst_n, osr} = {values[0][0], values[1][0], values[2][0]};
                tm = values[3][1:0];
                bs = values[4][0];
            end else begin
                $display("sample %0d %b", time_ns, {rsti, chop, short, callow, fallow, eof, drdy, ovr, dtm, dosr, dout});
                samples++;
            end
        end
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
