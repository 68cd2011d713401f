`timescale 1ns / 1ps

module tb_frame #(
    // the controller's warm-up, passed in from rtl/bitsill_ctrl.sv because the gate netlist has no parameters
    parameter int WARMUP = 0
);

    localparam int EDGE_FIRST = 56;
    localparam int FRAMES = 64;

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

    always #4000 clk = ~clk;

    // frame schedule
    typedef enum int {DC, RANDOM, ALL_HIGH, ALL_LOW, COUNT, FRONT, EDGE} kind_t;

    logic       plan_osr[FRAMES];
    logic [1:0] plan_tm[FRAMES];
    kind_t      plan_kind[FRAMES];
    real        plan_level[FRAMES];
    int         plan_change[FRAMES];
    int         plan_acc2[FRAMES];

    task automatic plan(input int f, input logic big, input logic [1:0] mode, input kind_t kind,
                        input real level, input int change);
        plan_osr[f] = big;
        plan_tm[f] = mode;
        plan_kind[f] = kind;
        plan_level[f] = level;
        plan_change[f] = change;
    endtask

    task automatic plan_edge(input int f, input logic big, input int acc1, input int acc2);
        plan(f, big, 2'b00, EDGE, acc1, 1);
        plan_acc2[f] = acc2;
    endtask

    // change: 1 on drdy (cycle 1 of the frame before), 0 in cycle 0, -1 in the eof cycle
    task automatic make_plan();
        plan(0,  1'b0, 2'b00, DC,       0.75,  1);
        plan(1,  1'b0, 2'b00, DC,      -0.75,  1);
        plan(2,  1'b0, 2'b01, DC,       0.0,   1);
        plan(3,  1'b0, 2'b10, DC,       0.31,  1);
        plan(4,  1'b0, 2'b11, DC,      -0.52,  1);
        plan(5,  1'b1, 2'b00, DC,       0.75,  1);
        plan(6,  1'b1, 2'b00, DC,       0.0,   1);
        plan(7,  1'b0, 2'b11, DC,       0.5,  -1);
        plan(8,  1'b1, 2'b01, DC,      -0.25, -1);
        plan(9,  1'b1, 2'b10, DC,       0.9,   0);
        plan(10, 1'b0, 2'b00, ALL_HIGH, 0.0,   1);
        plan(11, 1'b0, 2'b00, ALL_LOW,  0.0,   1);
        plan(12, 1'b1, 2'b00, ALL_HIGH, 0.0,   1);
        plan(13, 1'b1, 2'b11, ALL_LOW,  0.0,   1);
        plan(14, 1'b0, 2'b01, DC,       0.97,  1);
        plan(15, 1'b0, 2'b10, DC,      -0.99,  1);
        plan(16, 1'b1, 2'b00, DC,       0.97,  1);
        plan(17, 1'b1, 2'b11, DC,      -1.0,   1);
        plan(18, 1'b0, 2'b00, DC,       0.945, 1);
        plan(19, 1'b0, 2'b00, DC,      -0.953, 1);
        plan(20, 1'b1, 2'b00, DC,       0.948, 1);
        plan(21, 1'b1, 2'b01, DC,      -0.951, 1);

        // acc1 on both sides of the overrange limit, and saturation with acc1 inside it
        plan(22, 1'b1, 2'b00, COUNT,  486, 1);
        plan(23, 1'b1, 2'b00, COUNT,  488, 1);
        plan(24, 1'b1, 2'b00, COUNT, -486, 1);
        plan(25, 1'b1, 2'b00, COUNT, -488, 1);
        plan(26, 1'b1, 2'b00, FRONT,  486, 1);
        plan(27, 1'b1, 2'b00, FRONT, -486, 1);
        plan(28, 1'b0, 2'b00, COUNT,  120, 1);
        plan(29, 1'b0, 2'b00, COUNT,  122, 1);
        plan(30, 1'b0, 2'b00, COUNT, -120, 1);
        plan(31, 1'b0, 2'b00, COUNT, -122, 1);
        plan(32, 1'b0, 2'b00, FRONT,  120, 1);
        plan(33, 1'b0, 2'b00, FRONT, -120, 1);
        for (int f = 34; f < EDGE_FIRST; f++) begin
            if (f % 2)
                plan(f, f % 3 == 0, 2'(f), RANDOM, 0.0, (f % 4 == 1) ? -1 : 1);
            else
                plan(f, f % 3 == 0, 2'(f), DC, 1.9 * ((f * 37) % 41) / 40.0 - 0.95, (f % 4 == 0) ? 0 : 1);
        end

        // words that round to 32767, 32768, -32768 and -32769, with acc1 inside the overrange limit
        plan_edge(56, 1'b0,  104,    7758);
        plan_edge(57, 1'b0,  108,    7744);
        plan_edge(58, 1'b0, -108,   -7744);
        plan_edge(59, 1'b0, -112,   -7730);
        plan_edge(60, 1'b1,  434,  129268);
        plan_edge(61, 1'b1,  434,  129272);
        plan_edge(62, 1'b1, -486, -129088);
        plan_edge(63, 1'b1, -486, -129092);
    endtask

    // fixed-seed generator for the random frames
    logic [31:0] lfsr = 32'h1234_5678;
    function automatic logic [31:0] step_lfsr(input logic [31:0] s);
        s ^= s << 13;
        s ^= s >> 17;
        s ^= s << 5;
        return s;
    endfunction

    // bit y[n] of frame f, chained so that y[0] and y[M-1] differ from both neighbours
    real state = 0.0;
    int edge_ones, edge_weight;
    task automatic frame_bit(input int f, input int n, input int m, output int y);
        int polarity;
        int j, middle, ones;
        polarity = f < 34 || f % 2 == 0 ? 1 : -1;
        j = n - 2;
        middle = m - 4;
        ones = ($rtoi(plan_level[f]) + middle) / 2;

        // an edge frame puts its ones on the heaviest weights m-1-n that leave the rest of acc2 reachable
        if (plan_kind[f] == EDGE) begin
            if (n == 0) begin
                edge_ones = ($rtoi(plan_level[f]) + m) / 2;
                edge_weight = (plan_acc2[f] + m * (m - 1) / 2) / 2;
            end
            if (edge_ones > 0 && edge_weight - (m - 1 - n) >= (edge_ones - 1) * (edge_ones - 2) / 2) begin
                edge_ones--;
                edge_weight -= m - 1 - n;
                y = 1;
            end else begin
                y = -1;
            end
        end else if (n == 0 || n == m - 2)
            y = polarity;
        else if (n == 1 || n == m - 1)
            y = -polarity;
        else
            case (plan_kind[f])
                ALL_HIGH: y = 1;
                ALL_LOW:  y = -1;
                COUNT: y = (j + 1) * ones / middle > j * ones / middle ? 1 : -1;
                FRONT:
                    if (plan_level[f] >= 0)
                        y = j < ones ? 1 : -1;
                    else
                        y = j < middle - ones ? -1 : 1;
                RANDOM: begin
                    lfsr = step_lfsr(lfsr);
                    y = lfsr[7] ? 1 : -1;
                end
                default: begin
                    y = state >= 0.0 ? 1 : -1;
                    state += plan_level[f] - y;
                end
            endcase
    endtask

    // reference word from the bits, in closed form
    task automatic reference_word(input int sum1, input longint sum2, input logic big,
                                 output logic [15:0] word, output logic flag);
        longint m, num, gain, q;
        bit saturated;
        m = big ? 512 : 128;
        gain = big ? 466946 : 7515253;
        if (gain != longint'($floor(2.0 ** 39 / (9.0 * m * (m - 1) / 2.0) + 0.5)))
            fail("gain constant", gain, 0);
        num = 9 * sum2 + 32 * sum1;
        q = (num * gain + (64'sd1 <<< 23)) >>> 24;
        saturated = q > 32767 || q < -32768;
        if (q > 32767) q = 32767;
        if (q < -32768) q = -32768;
        word = q[15:0];
        flag = saturated || (sum1 < 0 ? -sum1 : sum1) > (big ? 486 : 121);
    endtask

    // reference state of the controller
    int          edges;
    int          frame;
    int          n;
    int          m_run;
    logic        osr_run;
    logic [1:0]  tm_run;
    int          bits[512];
    int          last_bit;
    logic [15:0] word_expected;
    logic [1:0]  dtm_expected;
    logic        dosr_expected, ovr_expected;
    logic [15:0] word_next;
    logic [1:0]  dtm_next;
    logic        dosr_next, ovr_next;
    logic        word_pending;

    int failures = 0;
    int words = 0;
    int words_512 = 0;
    int words_128 = 0;
    int directed_512 = 0;
    int directed_128 = 0;
    int tm_seen[4];
    int overranges = 0;
    int saturations = 0;
    int edge_misses = 0;
    int cycles_checked = 0;

    task automatic fail(input string what, input logic [31:0] got, input logic [31:0] want);
        failures++;
        if (failures <= 20)
            $display("FAIL t=%0t frame=%0d n=%0d %s: got %0h, want %0h", $time, frame, n, what, got, want);
    endtask

    task automatic reference_reset();
        edges = 0;
        frame = -1;
        n = 0;
        m_run = 128;
        osr_run = 1'b0;
        tm_run = 2'b00;
        word_expected = '0;
        dtm_expected = 2'b00;
        dosr_expected = 1'b0;
        ovr_expected = 1'b0;
        word_pending = 1'b0;
    endtask

    task automatic finish_frame();
        int sum1;
        longint sum2, wrong2;
        int wrong1;
        logic [15:0] wrong_word;
        logic wrong_flag;
        sum1 = 0;
        sum2 = 0;
        wrong1 = 0;
        wrong2 = 0;
        for (int k = 0; k < m_run; k++) begin
            sum1 += bits[k];
            sum2 += longint'(m_run - 1 - k) * bits[k];
            wrong1 += k == 0 ? last_bit : bits[k - 1];
            wrong2 += longint'(m_run - 1 - k) * (k == 0 ? last_bit : bits[k - 1]);
        end
        reference_word(sum1, sum2, osr_run, word_next, ovr_next);
        if (frame < FRAMES && plan_kind[frame] == EDGE
            && (sum1 != $rtoi(plan_level[frame]) || sum2 != plan_acc2[frame]))
            edge_misses++;
        reference_word(wrong1, wrong2, osr_run, wrong_word, wrong_flag);
        dtm_next = tm_run;
        dosr_next = osr_run;
        word_pending = 1'b1;

        // a frame is directed when its first and last bits differ from both neighbours
        if (frame > 0 && bits[0] != last_bit && bits[0] != bits[1] && bits[m_run - 1] != bits[m_run - 2]
            && wrong_word != word_next) begin
            if (osr_run) directed_512++;
            else directed_128++;
        end
        last_bit = bits[m_run - 1];
    endtask

    // reference edge, inputs only change on the falling edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_reset();
        end else begin
            edges++;
            if (frame >= 0) bits[n] = bs ? 1 : -1;
            if (frame >= 0 && n == 1) word_pending = 1'b0;
            if (edges == WARMUP + 1 || (frame >= 0 && n == m_run - 1)) begin
                if (frame >= 0) finish_frame();
                frame++;
                n = 0;
                osr_run = osr;
                tm_run = tm;
                m_run = osr ? 512 : 128;
            end else if (frame >= 0) begin
                n++;
            end
            if (frame >= 0 && n == 1 && word_pending) begin
                word_expected = word_next;
                dtm_expected = dtm_next;
                dosr_expected = dosr_next;
                ovr_expected = ovr_next;
            end
        end
    end

    // check each cycle one microsecond after its rising edge
    task automatic check_outputs();
        logic warm;
        logic want_rsti, want_eof, want_chop, want_drdy;
        warm = frame < 0;
        want_rsti = warm || n == 0;
        want_eof = warm ? edges == WARMUP : n == m_run - 1;
        want_chop = warm ? 1'b0 : (((n + 1) % m_run) >> 2) & 1;
        want_drdy = !warm && n == 1 && word_pending;
        if ((^{rsti, chop, short, callow, fallow, eof, dout, dtm, dosr, drdy, ovr}) === 1'bx)
            fail("unknown output", 0, 0);
        if (rsti !== want_rsti) fail("rsti", rsti, want_rsti);
        if (eof !== want_eof) fail("eof", eof, want_eof);
        if (chop !== want_chop) fail("chop", chop, want_chop);
        if (short !== (tm_run == 2'b01)) fail("short", short, tm_run == 2'b01);
        if (callow !== (tm_run != 2'b11)) fail("callow", callow, tm_run != 2'b11);
        if (fallow !== (tm_run != 2'b10)) fail("fallow", fallow, tm_run != 2'b10);
        if (drdy !== want_drdy) fail("drdy", drdy, want_drdy);
        if (dout !== word_expected) fail("dout", dout, word_expected);
        if (dtm !== dtm_expected) fail("dtm", dtm, dtm_expected);
        if (dosr !== dosr_expected) fail("dosr", dosr, dosr_expected);
        if (ovr !== ovr_expected) fail("ovr", ovr, ovr_expected);
        if (want_drdy) begin
            words++;
            if (dosr_expected) words_512++;
            else words_128++;
            tm_seen[dtm_expected]++;
            if (ovr_expected) overranges++;
            if (word_expected == 16'h7fff || word_expected == 16'h8000) saturations++;
        end
        cycles_checked++;
    endtask

    task automatic check_reset_values();
        if ({rsti, chop, eof, drdy, ovr, dtm, dosr, short, callow, fallow} !== 11'b1_0_0_0_0_00_0_0_1_1
            || dout !== 16'h0000)
            fail("reset values", {rsti, chop, eof, drdy, ovr, dtm, dosr, short, callow, fallow}, 11'b1_0_0_0_0_00_0_0_1_1);
    endtask

    always @(posedge clk) begin
        #1000;
        if (rst_n) check_outputs();
        else check_reset_values();
    end

    // bench side: bits from the comparator at clk falling, mode changes from the hub
    int y_next;
    always @(negedge clk) begin
        if (rst_n) begin
            if (frame < 0) begin
                bs <= 1'b0;
            end else if (frame < FRAMES) begin
                frame_bit(frame, n, m_run, y_next);
                bs <= y_next > 0;
                if (frame + 1 < FRAMES
                    && ((plan_change[frame + 1] == 1 && n == 1)
                        || (plan_change[frame + 1] == 0 && n == 0)
                        || (plan_change[frame + 1] == -1 && n == m_run - 1))) begin
                    osr <= plan_osr[frame + 1];
                    tm <= plan_tm[frame + 1];
                end
            end
            // a decoy change in cycle 0 that the eof-cycle plan must overwrite
            if (frame >= 0 && frame + 1 < FRAMES && plan_change[frame + 1] == -1 && n == 0) begin
                osr <= ~plan_osr[frame + 1];
                tm <= ~plan_tm[frame + 1];
            end
        end
    end

    // +vcd=FILE dumps frames 5 and 6 (OSR 512, normal mode) for the power estimate and stops there
    string vcd_file;
    initial begin
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            wait (frame == 5);
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
            wait (frame == 7);
            $display("vcd = %s", vcd_file);
            $finish;
        end
    end

    initial begin
        if (WARMUP < 1) $fatal(1, "tb_frame needs the controller's WARMUP, as -Ptb_frame.WARMUP=N");
        make_plan();
        osr = plan_osr[0];
        tm = plan_tm[0];
        reference_reset();
        last_bit = 1;

        // two cycles in reset, released away from an edge
        #(2 * 8000 + 1500);
        rst_n = 1'b1;

        // the last word appears at edge 1 of the frame after the last planned frame
        wait (frame == FRAMES && n == 2);

        // asynchronous reset in the middle of a frame, then a second warm-up
        #2300;
        rst_n = 1'b0;
        #10;
        check_reset_values();
        osr = 1'b0;
        tm = 2'b01;
        #(8000 * 2);
        rst_n = 1'b1;
        wait (frame == 0 && n == 5);
        @(posedge clk);
        #2000;

        $display("cycles = %0d", cycles_checked);
        $display("words = %0d", words);
        $display("words_512 = %0d", words_512);
        $display("words_128 = %0d", words_128);
        $display("directed_512 = %0d", directed_512);
        $display("directed_128 = %0d", directed_128);
        $display("modes = %0d %0d %0d %0d", tm_seen[0], tm_seen[1], tm_seen[2], tm_seen[3]);
        $display("overranges = %0d", overranges);
        $display("saturations = %0d", saturations);
        $display("edge_misses = %0d", edge_misses);
        if (words != FRAMES || edge_misses != 0 || directed_512 < 4 || directed_128 < 4
            || tm_seen[0] == 0 || tm_seen[1] == 0 || tm_seen[2] == 0 || tm_seen[3] == 0) begin
            failures++;
            $display("FAIL coverage short of the plan");
        end
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tb_frame failed");
        $display("PASS");
        $finish;
    end

endmodule
