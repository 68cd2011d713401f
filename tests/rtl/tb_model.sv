`timescale 1us / 1ns

module tb_model;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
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

    // stimulus and expected words from benches/rtl_bench.py
    int line_osr[$], line_tm[$], line_bs[$], line_short[$], line_callow[$], line_fallow[$];
    int line_rsti[$], line_eof[$], line_chop[$];
    int word_edge[$], word_value[$], word_ovr[$], word_tm[$], word_osr[$];

    task automatic load(input string stimulus_path, input string words_path);
        int file, count, fields;
        int values[9];
        file = $fopen(stimulus_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", stimulus_path);
        fields = $fscanf(file, "%d", count);
        for (int line = 0; line < count; line++) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d", values[0], values[1], values[2], values[3], values[4],
                             values[5], values[6], values[7], values[8]);
            if (fields != 9) $fatal(1, "stimulus line %0d is garbled", line + 1);
            line_osr.push_back(values[0]);
            line_tm.push_back(values[1]);
            line_bs.push_back(values[2]);
            line_short.push_back(values[3]);
            line_callow.push_back(values[4]);
            line_fallow.push_back(values[5]);
            line_rsti.push_back(values[6]);
            line_eof.push_back(values[7]);
            line_chop.push_back(values[8]);
        end
        $fclose(file);

        file = $fopen(words_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", words_path);
        fields = $fscanf(file, "%d", count);
        for (int line = 0; line < count; line++) begin
            fields = $fscanf(file, "%d %d %d %d %d", values[0], values[1], values[2], values[3], values[4]);
            if (fields != 5) $fatal(1, "word line %0d is garbled", line + 1);
            word_edge.push_back(values[0]);
            word_value.push_back(values[1]);
            word_ovr.push_back(values[2]);
            word_tm.push_back(values[3]);
            word_osr.push_back(values[4]);
        end
        $fclose(file);
        if (line_osr.size() == 0 || word_edge.size() == 0) $fatal(1, "no stimulus or no words");
    endtask

    int failures = 0;
    int words = 0;
    int words_512 = 0;
    int saturations = 0;
    int overranges = 0;
    int modes[4];

    task automatic fail(input int edge_index, input string what, input int got, input int want);
        failures++;
        if (failures <= 20)
            $display("FAIL edge=%0d word=%0d %s: got %0d, want %0d", edge_index, words, what, got, want);
    endtask

    // checks one microsecond after edge e, outputs held between words
    task automatic check(input int e);
        int held;
        if ((^{rsti, chop, short, callow, fallow, eof, dout, dtm, dosr, drdy, ovr}) === 1'bx)
            fail(e, "unknown output", 0, 0);
        if (short !== 1'(line_short[e - 1])) fail(e, "short", int'(short), line_short[e - 1]);
        if (callow !== 1'(line_callow[e - 1])) fail(e, "callow", int'(callow), line_callow[e - 1]);
        if (fallow !== 1'(line_fallow[e - 1])) fail(e, "fallow", int'(fallow), line_fallow[e - 1]);
        if (rsti !== 1'(line_rsti[e - 1])) fail(e, "rsti", int'(rsti), line_rsti[e - 1]);
        if (eof !== 1'(line_eof[e - 1])) fail(e, "eof", int'(eof), line_eof[e - 1]);
        if (chop !== 1'(line_chop[e - 1])) fail(e, "chop", int'(chop), line_chop[e - 1]);

        if (words < word_edge.size() && e == word_edge[words]) begin
            if (drdy !== 1'b1) fail(e, "drdy", int'(drdy), 1);
            if (dout !== 16'(word_value[words])) fail(e, "dout", int'(dout), word_value[words]);
            if (ovr !== 1'(word_ovr[words])) fail(e, "ovr", int'(ovr), word_ovr[words]);
            if (dtm !== 2'(word_tm[words])) fail(e, "dtm", int'(dtm), word_tm[words]);
            if (dosr !== 1'(word_osr[words])) fail(e, "dosr", int'(dosr), word_osr[words]);
            if (word_osr[words] != 0) words_512++;
            if (word_ovr[words] != 0) overranges++;
            if (word_value[words] == 32767 || word_value[words] == 32768) saturations++;
            modes[word_tm[words]]++;
            words++;
        end else begin
            if (drdy !== 1'b0) fail(e, "drdy", int'(drdy), 0);
            held = words - 1;
            if (held >= 0 && (dout !== 16'(word_value[held]) || ovr !== 1'(word_ovr[held])
                              || dtm !== 2'(word_tm[held]) || dosr !== 1'(word_osr[held])))
                fail(e, "word held", int'(dout), word_value[held]);
        end
    endtask

    string stimulus_path, words_path;
    int edges = 0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "+stimulus=FILE and +words=FILE are needed");
        load(stimulus_path, words_path);
        osr = 1'(line_osr[0]);
        tm = 2'(line_tm[0]);

        // the reset gets a falling edge of its own, because an initial value is no edge to Verilator
        #0.5 rst_n = 1'b0;
        #18;
        rst_n = 1'b1;

        for (int e = 1; e <= line_osr.size(); e++) begin
            osr = 1'(line_osr[e - 1]);
            tm = 2'(line_tm[e - 1]);
            bs = line_bs[e - 1] != 0;
            #1.5 clk = 1'b1;
            #1 check(e);
            edges = e;
            #3 clk = 1'b0;
            #2.5;
        end

        if (words != word_edge.size()) fail(edges, "words delivered", words, word_edge.size());
        $display("edges = %0d", edges);
        $display("words = %0d", words);
        $display("words_512 = %0d", words_512);
        $display("words_128 = %0d", words - words_512);
        for (int mode = 0; mode < 4; mode++) $display("words_tm%0d = %0d", mode, modes[mode]);
        $display("overranges = %0d", overranges);
        $display("saturations = %0d", saturations);
        $display("failures = %0d", failures);
        $display("bench finished");
        $finish;
    end

endmodule
