module bitsill_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osr,
    input  logic [1:0]  tm,
    input  logic        bs,
    output logic        rsti,
    output logic        chop,
    output logic        short,
    output logic        callow,
    output logic        fallow,
    output logic        eof,
    output logic [15:0] dout,
    output logic [1:0]  dtm,
    output logic        dosr,
    output logic        drdy,
    output logic        ovr
);

    // the integrators' output common mode comes up about 0.5 V off and the switched-capacitor cmfb takes a
    // third of the error each cycle. after 16 cycles frame 0 still read 8 codes off at cold_high with -0.9 V
    // (make warmup), and after 32 it read frame 1's word there
    localparam int WARMUP = 32;
    localparam logic signed [23:0] GAIN_512 = 24'sd466946;
    localparam logic signed [23:0] GAIN_128 = 24'sd7515253;
    localparam logic signed [17:0] LIMIT_512 = 18'sd486;
    localparam logic signed [17:0] LIMIT_128 = 18'sd121;

    // cycle counts the warm-up edges, then the cycle index n of the running frame
    logic [8:0] cycle;
    logic       warm;
    logic       framed;
    logic       osr_run, osr_last;
    logic [1:0] tm_run, tm_last;
    logic signed [17:0] acc1, acc2;

    logic [8:0] last;
    logic       frame_edge;
    logic       eof_next;
    logic [8:0] cycle_next;
    logic [2:0] cycle_ahead;
    logic signed [17:0] y;

    assign last        = osr_run ? 9'd511 : 9'd127;
    assign frame_edge  = warm ? (cycle == 9'(WARMUP)) : (cycle == last);
    assign eof_next    = warm ? (cycle == 9'(WARMUP - 1)) : (cycle == last - 9'd1);
    assign cycle_next  = cycle + 9'd1;
    assign cycle_ahead = cycle[2:0] + 3'd2;
    assign y           = bs ? 18'sd1 : -18'sd1;

    // word of the finished frame
    logic signed [22:0] num;
    logic signed [47:0] product;
    logic signed [47:0] rounded;
    logic signed [17:0] magnitude;
    logic               saturated_high, saturated_low;
    logic [15:0]        word;
    logic               overrange;

    always_comb begin
        num = 23'(acc2) * 23'sd9 + 23'(acc1) * 23'sd32;
        product = osr_last ? 48'(num) * 48'(GAIN_512) : 48'(num) * 48'(GAIN_128);
        // add 2^23 before the arithmetic shift, so ties round up
        rounded = (product + 48'sd8388608) >>> 24;
        saturated_high = rounded > 48'sd32767;
        saturated_low  = rounded < -48'sd32768;
        if (saturated_high)
            word = 16'h7fff;
        else if (saturated_low)
            word = 16'h8000;
        else
            word = 16'(rounded);
        magnitude = acc1 < 0 ? -acc1 : acc1;
        overrange = saturated_high || saturated_low
                    || magnitude > (osr_last ? LIMIT_512 : LIMIT_128);
    end

    // sequencing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle    <= '0;
            warm     <= 1'b1;
            framed   <= 1'b0;
            osr_run  <= 1'b0;
            tm_run   <= 2'b00;
            osr_last <= 1'b0;
            tm_last  <= 2'b00;
            rsti     <= 1'b1;
            chop     <= 1'b0;
            eof      <= 1'b0;
            short    <= 1'b0;
            callow   <= 1'b1;
            fallow   <= 1'b1;
        end else begin
            eof <= eof_next;
            if (frame_edge) begin
                cycle    <= '0;
                warm     <= 1'b0;
                framed   <= framed | ~warm;
                osr_last <= osr_run;
                tm_last  <= tm_run;
                osr_run  <= osr;
                tm_run   <= tm;
                short    <= tm == 2'b01;
                callow   <= tm != 2'b11;
                fallow   <= tm != 2'b10;
                rsti     <= 1'b1;
                chop     <= 1'b0;
            end else begin
                cycle <= cycle_next;
                rsti  <= warm;
                // chop in cycle n is bit 2 of n + 1, and n + 1 is cycle + 2 here
                chop  <= ~warm & cycle_ahead[2];
            end
        end
    end

    // bit accumulation, the clear happens at edge 1 while y[0] enters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
        end else if (!warm) begin
            if (cycle == 9'd0) begin
                acc1 <= y;
                acc2 <= '0;
            end else begin
                acc1 <= acc1 + y;
                acc2 <= acc2 + acc1;
            end
        end
    end

    // output word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout <= '0;
            dtm  <= 2'b00;
            dosr <= 1'b0;
            ovr  <= 1'b0;
            drdy <= 1'b0;
        end else begin
            drdy <= 1'b0;
            if (!warm && cycle == 9'd0 && framed) begin
                dout <= word;
                dtm  <= tm_last;
                dosr <= osr_last;
                ovr  <= overrange;
                drdy <= 1'b1;
            end
        end
    end

endmodule
