`timescale 1ns / 1ps

module logic_bench;

    localparam real lsb = 0.6 / 256;
    localparam real conversion_limit = 400.0;

    real vin = 0.6;
    logic soc = 1'b0;
    logic rst_n = 1'b1;
    wire busy, eoc, valid;
    wire [6:1] h, l;
    wire [3:1] q;
    wire [7:0] code;

    dawpa_model model (.VIN(vin), .SOC(soc), .RST_N(rst_n), .BUSY(busy), .EOC(eoc), .H(h), .L(l), .Q(q));
    dawpa_logic dut (.rst_n, .busy, .eoc, .h, .l, .q, .code, .valid);

    // the logic alone, on driven bits
    logic alone_rst_n = 1'b1;
    logic alone_busy = 1'b0;
    logic alone_eoc = 1'b0;
    logic [6:1] alone_h = '0;
    logic [6:1] alone_l = '0;
    logic [3:1] alone_q = '0;
    wire [7:0] alone_code;
    wire alone_valid;

    dawpa_logic alone (.rst_n(alone_rst_n), .busy(alone_busy), .eoc(alone_eoc), .h(alone_h), .l(alone_l),
                       .q(alone_q), .code(alone_code), .valid(alone_valid));

    int failures = 0;
    int seed = 7;

    task automatic check(string what, bit condition);
        if (!condition) begin
            failures++;
            $display("fail: %s at %0.1f ns", what, $realtime);
        end
    endtask

    function automatic int corrected(logic [6:1] hb, logic [6:1] lb, logic [3:1] qb);
        int sum = 126 + qb[1] + qb[2] + qb[3];
        for (int k = 1; k <= 6; k++)
            sum += ((k % 2) ? 1 : -1) * (int'(hb[k]) + int'(lb[k]) - 1) * (1 << (7 - k));
        return sum < 0 ? 0 : (sum > 255 ? 255 : sum);
    endfunction

    function automatic int ideal(real level);
        real position = (level - 0.3) / lsb;
        if (position < 0.0)
            return 0;
        if (position >= 255.0)
            return 255;
        return int'($floor(position));
    endfunction

    // the ideal parameters leave one error, the flash hysteresis of 31 mV, which is 0.1 LSB
    // at the input, so within 0.15 LSB of a code edge either neighbour is right
    function automatic bit acceptable(int value, real level);
        return value == ideal(level - 0.15 * lsb) || value == ideal(level + 0.15 * lsb);
    endfunction

    // no unknown output once reset has acted; the reduction is x when any bit is x or z,
    // used because $isunknown gave 1 on a known concatenation that held a net in Icarus 13
    bit watching = 0;

    function automatic bit unknown;
        return (^{code, valid, busy, eoc, h, l, q}) === 1'bx;
    endfunction

    always @(code or valid or busy or eoc or h or l or q)
        if (watching && unknown()) begin
            failures++;
            $display("fail: unknown output at %0.1f ns: code %b valid %b busy %b eoc %b h %b l %b q %b",
                     $realtime, code, valid, busy, eoc, h, l, q);
        end

    // acceptance as specified: a rising SOC edge with RST_N high starts a conversion unless one is running
    real free_at = 0.0;
    real started_at = -1.0;
    real held = 0.6;
    int accepted = 0;
    int ended = 0;
    bit running = 0;

    always @(posedge soc)
        if (rst_n === 1'b1 && $realtime >= free_at) begin
            accepted++;
            running = 1;
            started_at = $realtime;
            held = vin;
            free_at = $realtime + model.eoc_eoc + model.eoc_release;
        end

    always @(negedge rst_n) begin
        running = 0;
        free_at = 0.0;
    end

    always @(posedge busy) begin
        check("busy rises only after an accepted start", running);
        #0.5 check("valid falls when busy rises", valid === 1'b0);
    end

    always @(posedge eoc) begin
        ended++;
        check("eoc only after an accepted start", running && $realtime - started_at > model.eoc_eoc - 0.01
              && $realtime - started_at < model.eoc_eoc + 0.01);
        check("busy high at eoc", busy === 1'b1);
        #0.5;
        check("valid rises with the code", valid === 1'b1);
        check($sformatf("code %0d for %0.6f V, ideal %0d", code, held, ideal(held)), acceptable(code, held));
        check("valid within the conversion time", $realtime - started_at <= conversion_limit);
        running = 0;
    end

    always @(negedge busy)
        if (rst_n === 1'b1)
            check("busy falls at the release", $realtime - started_at > model.eoc_eoc + model.eoc_release - 0.01);

    // one conversion: step, start 10 ns later for the given width, then the rest of the period
    task automatic convert(real level, real width = 50.0, real period = 400.0);
        vin = level;
        #10 soc = 1'b1;
        #(width) soc = 1'b0;
        #(period - 10.0 - width);
    endtask

    task automatic pulse(real width);
        soc = 1'b1;
        #(width) soc = 1'b0;
    endtask

    task automatic expect_counts(string what, int starts, int ends);
        check($sformatf("%s: %0d accepted starts against %0d", what, accepted, starts), accepted == starts);
        check($sformatf("%s: %0d ends of conversion against %0d", what, ended, ends), ended == ends);
    endtask

    // the logic alone: a start, the bits, the end of conversion
    task automatic alone_convert(logic [6:1] hb, logic [6:1] lb, logic [3:1] qb);
        alone_busy = 1'b1;
        #5 check("alone: valid falls when busy rises", alone_valid === 1'b0);
        alone_h = hb;
        alone_l = lb;
        alone_q = qb;
        #100 alone_eoc = 1'b1;
        #1 check($sformatf("alone: code %0d for h %b l %b q %b", alone_code, hb, lb, qb),
                 alone_code === 8'(corrected(hb, lb, qb)));
        check("alone: valid rises with the code", alone_valid === 1'b1);
        #20 alone_eoc = 1'b0;
        #10 alone_busy = 1'b0;
        #10 check("alone: valid stays high after busy falls", alone_valid === 1'b1);
    endtask

    initial begin
        // reset with a falling edge clears code and valid, and leaves nothing unknown
        #10 rst_n = 1'b0;
        #50 check("reset leaves no unknown output", !unknown());
        check("reset clears code and valid", code === 8'd0 && valid === 1'b0);
        check("reset leaves the converter idle", busy === 1'b0 && eoc === 1'b0);
        rst_n = 1'b1;
        watching = 1;

        // no conversion without a start, nor from a start during reset or one held through it
        #2000 expect_counts("idle", 0, 0);
        check("no valid without a start", valid === 1'b0);
        rst_n = 1'b0;
        #20 pulse(20.0);
        #20 soc = 1'b1;
        #20 rst_n = 1'b1;
        #1000 soc = 1'b0;
        #100 expect_counts("start during reset", 0, 0);
        check("no valid after a start during reset", valid === 1'b0);

        // mid-code levels over the whole range, then seeded random levels and the ends
        for (int i = 0; i < 256; i++)
            convert(0.3 + (i + 0.5) * lsb);
        expect_counts("mid-code levels", 256, 256);
        repeat (200)
            convert(0.3 + 0.6 * $dist_uniform(seed, 0, 999999) / 1.0e6);
        convert(0.3);
        convert(0.9);
        convert(0.6);
        expect_counts("random levels", 459, 459);

        // start sequences: short pulses, a start held high, restarts after gaps
        vin = 0.3 + 100.5 * lsb;
        #10 pulse(2.0);
        #500 pulse(20.0);
        #500 pulse(1000.0);
        #500 expect_counts("pulses of 2, 20 and 1000 ns", 462, 462);
        pulse(10.0);
        #2 pulse(10.0);
        #10 pulse(10.0);
        #30 pulse(10.0);
        #100 pulse(20.0);
        #400 expect_counts("pulses after gaps of 2, 10 and 30 ns and in mid-conversion", 463, 463);

        // restart 5 ns after busy falls, and a start 1 ns after eoc rises
        pulse(10.0);
        @(negedge busy);
        #5 pulse(10.0);
        @(posedge eoc);
        #1 soc = 1'b1;
        @(negedge busy);
        #1 soc = 1'b0;
        #400 expect_counts("restart after busy and start after eoc", 465, 465);

        // reset in mid-conversion stops it, and the next conversion works
        vin = 0.3 + 200.5 * lsb;
        pulse(10.0);
        #100 rst_n = 1'b0;
        #1 check("reset stops the conversion", busy === 1'b0 && eoc === 1'b0);
        check("reset clears code and valid while busy", code === 8'd0 && valid === 1'b0);
        #49 rst_n = 1'b1;
        #400 expect_counts("reset in mid-conversion", 466, 465);
        convert(0.3 + 200.5 * lsb);
        expect_counts("conversion after reset", 467, 466);

        // the logic alone: thermometer bits only, h implies l
        #1 alone_rst_n = 1'b0;
        #5 check("alone: reset clears code and valid", alone_code === 8'd0 && alone_valid === 1'b0);
        alone_rst_n = 1'b1;
        #5 alone_busy = 1'b1;
        #5 check("alone: valid stays low at the first start", alone_valid === 1'b0);
        #100 alone_eoc = 1'b1;
        #1 check("alone: valid rises at the first end", alone_valid === 1'b1);
        #20 alone_eoc = 1'b0;
        #10 alone_busy = 1'b0;
        alone_convert(6'b000000, 6'b000000, 3'b000);
        alone_convert(6'b111111, 6'b111111, 3'b111);
        alone_convert(6'b000000, 6'b111111, 3'b011);
        alone_convert(6'b010101, 6'b111111, 3'b001);
        repeat (200) begin
            logic [6:1] lb, hb;
            logic [3:1] qb;
            lb = 6'($random(seed));
            hb = 6'($random(seed)) & lb;
            qb = 3'((1 << ($unsigned($random(seed)) % 4)) - 1);
            alone_convert(hb, lb, qb);
        end
        alone_busy = 1'b1;
        #10 alone_rst_n = 1'b0;
        #5 check("alone: reset clears valid while busy", alone_valid === 1'b0 && alone_code === 8'd0);
        alone_rst_n = 1'b1;
        #5 alone_busy = 1'b0;

        $display("conversions = %0d", ended);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
