`timescale 1ns / 1ps

module tb_reset;

    localparam int TRIALS = 6;
    localparam int CYCLES = 1200;
    localparam int OUTPUTS = 27;

    logic        clk;
    logic        rst_n;
    logic        osr;
    logic [1:0]  tm;
    logic        bs;
    logic        rsti, chop, short, callow, fallow, eof, dosr, drdy, ovr;
    logic [15:0] dout;
    logic [1:0]  dtm;

    bitsill_ctrl dut (
        .clk, .rst_n, .osr, .tm, .bs,
        .rsti, .chop, .short, .callow, .fallow, .eof,
        .dout, .dtm, .dosr, .drdy, .ovr
    );

    logic [OUTPUTS-1:0] outputs;
    assign outputs = {rsti, chop, short, callow, fallow, eof, drdy, ovr, dtm, dosr, dout};

    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] checked = '0;
    int checks = 0;
    int seed = 20261224;

    task automatic check(input string when, input int trial);
        logic [OUTPUTS-1:0] bad;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            bad[bit_index] = $isunknown(outputs[bit_index]);
        if (bad != 0 && (bad & ~unknown) != 0)
            $display("UNKNOWN trial=%0d %s t=%0t outputs=%b", trial, when, $time, outputs);
        unknown |= bad;
        checked = '1;
        checks++;
    endtask

    task automatic random_inputs();
        osr = $random(seed);
        tm = $random(seed);
        bs = $random(seed);
    endtask

    // one trial: reset asserted with every input unknown or random, held with the clock unknown, released in
    // a random phase of a running clock, then every output checked over the following cycles
    task automatic trial(input int index);
        int release_ns;
        if (index % 2 == 0) begin
            {osr, tm, bs} = 'x;
        end else begin
            random_inputs();
        end
        rst_n = 1'bx;
        #100;
        clk = 1'bx;
        rst_n = 1'b0;
        #1000;
        check("in reset, clock unknown", index);
        #3000;
        check("in reset, clock unknown", index);

        random_inputs();
        clk = 1'b0;
        repeat (2) begin
            #4000 clk = 1'b1;
            #1000 check("in reset, clock running", index);
            #3000 clk = 1'b0;
        end
        release_ns = 100 + $unsigned($random(seed)) % 7800;
        if (release_ns < 4000) begin
            #release_ns rst_n = 1'b1;
            #(4000 - release_ns) clk = 1'b1;
        end else begin
            #4000 clk = 1'b1;
            #(release_ns - 4000) rst_n = 1'b1;
        end
        #100 check("after release", index);

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            #3000 clk = 1'b0;
            bs = $random(seed);
            if ($unsigned($random(seed)) % 97 == 0) begin
                osr = $random(seed);
                tm = $random(seed);
            end
            #4000 clk = 1'b1;
            #1000 check("running", index);
        end
        #1000;
    endtask

    initial begin
        // the first trial starts from the flip-flops' power-up state
        clk = 1'bx;
        rst_n = 1'b1;
        for (int index = 0; index < TRIALS; index++)
            trial(index);

        $display("checks = %0d", checks);
        $display("checked_bits = %0d", $countones(checked));
        $display("unknown_bits = %0d", $countones(unknown));
        $display("reset test finished");
        $finish;
    end

endmodule
