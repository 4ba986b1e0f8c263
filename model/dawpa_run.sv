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

    string levels_file, codes_file, line, rest, baseline_text, rest_text;
    real period, level, baseline, rest_time;
    bit from_baseline;
    int levels, codes, count, number;
    string residues_file;
    int residues = 0;

    // sixth residue and frozen decisions at each flash freeze, when +residues=FILE asks for them
    always @(posedge model.freeze_q)
        if (residues != 0)
            $fdisplay(residues, "%.9f %0d %0d %0d %0d %0d %0d %.9f", vin,
                      int'(h[1]) + int'(l[1]) - 1, int'(h[2]) + int'(l[2]) - 1, int'(h[3]) + int'(l[3]) - 1,
                      int'(h[4]) + int'(l[4]) - 1, int'(h[5]) + int'(l[5]) - 1, int'(h[6]) + int'(l[6]) - 1,
                      model.node[6].now);

    initial begin
        if (!$value$plusargs("levels=%s", levels_file))
            $fatal(1, "dawpa_run: no +levels=FILE");
        if (!$value$plusargs("codes=%s", codes_file))
            $fatal(1, "dawpa_run: no +codes=FILE");
        if (!$value$plusargs("period=%f", period) || period <= 0.0)
            $fatal(1, "dawpa_run: no positive +period=NS");
        // with +baseline=V and +rest=NS each level steps from the baseline, held for the rest time
        from_baseline = $value$plusargs("baseline=%s", baseline_text);
        if (from_baseline != $value$plusargs("rest=%s", rest_text))
            $fatal(1, "dawpa_run: +baseline=V and +rest=NS come together");
        if (from_baseline && ($sscanf(baseline_text, "%f %s", baseline, rest) != 1 || baseline != baseline))
            $fatal(1, "dawpa_run: +baseline=%s is not a level in volts", baseline_text);
        if (from_baseline && ($sscanf(rest_text, "%f %s", rest_time, rest) != 1 || !(rest_time > 0.0)))
            $fatal(1, "dawpa_run: +rest=%s is not a positive time in ns", rest_text);
        levels = $fopen(levels_file, "r");
        if (levels == 0)
            $fatal(1, "dawpa_run: cannot open %s", levels_file);
        codes = $fopen(codes_file, "w");
        if (codes == 0)
            $fatal(1, "dawpa_run: cannot write %s", codes_file);
        if ($value$plusargs("residues=%s", residues_file)) begin
            residues = $fopen(residues_file, "w");
            if (residues == 0)
                $fatal(1, "dawpa_run: cannot write %s", residues_file);
        end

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
            if (from_baseline) begin
                vin = baseline;
                #(rest_time);
            end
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
        if (residues != 0)
            $fclose(residues);
        $finish;
    end

endmodule
