`timescale 1ns / 1ps

module dawpa_logic_tb;

    logic       rst_n = 1'b1;
    logic       busy = 1'b0;
    logic       eoc = 1'b0;
    logic [6:1] h = '0;
    logic [6:1] l = '0;
    logic [3:1] q = '0;
    wire  [7:0] code;
    wire        valid;
    int failures = 0;

    dawpa_logic dut (.*);

    function automatic int expected_code(logic [6:1] hb, logic [6:1] lb, logic [3:1] qb);
        int sum = 126 + qb[1] + qb[2] + qb[3];
        for (int k = 1; k <= 6; k++)
            sum += ((k % 2) ? 1 : -1) * (int'(hb[k]) + int'(lb[k]) - 1) * (1 << (7 - k));
        return sum < 0 ? 0 : (sum > 255 ? 255 : sum);
    endfunction

    task automatic check(string what, logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("fail: %s at %0t", what, $time);
        end
    endtask

    task automatic convert(logic [6:1] hb, logic [6:1] lb, logic [3:1] qb);
        busy = 1'b1;
        #5 check("valid falls when busy rises", valid === 1'b0);
        h = hb;
        l = lb;
        q = qb;
        #100 eoc = 1'b1;
        #1 check("code registered on eoc", code === 8'(expected_code(hb, lb, qb)));
        check("valid rises with the code", valid === 1'b1);
        #20 eoc = 1'b0;
        #10 busy = 1'b0;
        #10 check("valid stays high after busy falls", valid === 1'b1);
    endtask

    initial begin
        // reset leaves valid low until the first end of conversion
        #1 rst_n = 1'b0;
        #5 check("reset clears code and valid", code === 8'd0 && valid === 1'b0);
        rst_n = 1'b1;
        #5 busy = 1'b1;
        #5 check("valid stays low at the first start", valid === 1'b0);
        #100 eoc = 1'b1;
        #1 check("valid rises at the first end", valid === 1'b1);
        #20 eoc = 1'b0;
        #10 busy = 1'b0;

        // thermometer bits only: h implies l
        convert(6'b000000, 6'b000000, 3'b000);
        convert(6'b111111, 6'b111111, 3'b111);
        convert(6'b000000, 6'b111111, 3'b011);
        convert(6'b010101, 6'b111111, 3'b001);
        repeat (200) begin
            logic [6:1] lb, hb;
            logic [3:1] qb;
            lb = 6'($urandom());
            hb = 6'($urandom()) & lb;
            qb = 3'((1 << ($urandom() % 4)) - 1);
            convert(hb, lb, qb);
        end

        // reset in the middle of a conversion
        busy = 1'b1;
        #10 rst_n = 1'b0;
        #5 check("reset clears valid while busy", valid === 1'b0 && code === 8'd0);
        rst_n = 1'b1;
        #5 busy = 1'b0;

        $display("logic failures = %0d", failures);
        $finish;
    end

endmodule
