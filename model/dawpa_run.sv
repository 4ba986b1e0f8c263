`timescale 1ns / 1ps

module dawpa_run;

    real vin = 0.6;
    logic soc = 1'b0;
    logic rst_n = 1'b1;
    wire busy, eoc, valid;
    wire [6:1] h, l;
    wire [3:1] q;
    wire [7:0] code;

    dawpa_model model (.VIN(vin), .SOC(soc), .RST_N(rst_n), .BUSY(busy), .EOC(eoc), .H(h), .L(l), .Q(q));
    dawpa_logic logic_block (.rst_n, .busy, .eoc, .h, .l, .q, .code, .valid);

    string levels_file, codes_file, line, rest;
    real period, level;
    int levels, codes, count, number;

    initial begin
        if (!$value$plusargs("levels=%s", levels_file))
            $fatal(1, "dawpa_run: no +levels=FILE");
        if (!$value$plusargs("codes=%s", codes_file))
            $fatal(1, "dawpa_run: no +codes=FILE");
        if (!$value$plusargs("period=%f", period) || period <= 0.0)
            $fatal(1, "dawpa_run: no positive +period=NS");
        levels = $fopen(levels_file, "r");
        if (levels == 0)
            $fatal(1, "dawpa_run: cannot open %s", levels_file);
        codes = $fopen(codes_file, "w");
        if (codes == 0)
            $fatal(1, "dawpa_run: cannot write %s", codes_file);

        // reset pulse with a falling edge, which the logic's asynchronous reset needs
        #10 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #40;

        // each level: step, start 10 ns later for 50 ns, code at the end of the period
        number = 0;
        while ($fgets(line, levels) > 0) begin
            number++;
            rest = "";
            if ($sscanf(line, "%s", rest) <= 0 || rest == "")
                continue;
            count = $sscanf(line, "%f %s", level, rest);
            if (count != 1 || level != level)
                $fatal(1, "dawpa_run: %s line %0d is not a level in volts: %s", levels_file, number, line);
            vin = level;
            #10 soc = 1'b1;
            #50 soc = 1'b0;
            #(period - 60.0);
            if (valid === 1'b1 && (^code) !== 1'bx)
                $fdisplay(codes, "%0d", code);
            else
                $fdisplay(codes, "x");
        end
        $fclose(levels);
        $fclose(codes);
        $finish;
    end

endmodule
