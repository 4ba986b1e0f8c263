`timescale 1ns / 1ps

module dawpa_model #(
    parameter real step = 2.0
) (
    input  real        VIN,
    input  logic       SOC,
    input  logic       RST_N,
    output logic       BUSY,
    output logic       EOC,
    output logic [6:1] H,
    output logic [6:1] L,
    output logic [3:1] Q
);

    // parameters
    real vcm, t450, t525, t600, t675, t750;
    real gain [1:6][-1:1];
    real dac [1:6][-1:1];
    real offset [1:6][-1:1];
    real trip_h_up [1:6], trip_h_down [1:6], trip_l_up [1:6], trip_l_down [1:6];
    real delay [1:6], tau [1:6];
    real flash_up [1:3], flash_down [1:3], flash_delay;
    real eoc_busy, eoc_freeze [1:6], eoc_fzq, eoc_eoc, eoc_release;
    real noise_rms;

    string names [$];
    real values [$];
    string file;
    bit ready = 0;

    function automatic real parameter_value(string name);
        foreach (names[i])
            if (names[i] == name)
                return values[i];
        $fatal(1, "dawpa_model: %s has no line for %s", file, name);
        return 0.0;
    endfunction

    task automatic read_parameters;
        int handle, count, number;
        string line, name, rest;
        real value;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "dawpa_model: no +params=FILE");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "dawpa_model: cannot open %s", file);
        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            name = "";
            count = $sscanf(line, "%s = %f %s", name, value, rest);
            if (name == "" || name.substr(0, 0) == "#")
                continue;
            if (count != 2 || value != value)
                $fatal(1, "dawpa_model: %s line %0d is not 'name = value': %s", file, number, line);
            foreach (names[i])
                if (names[i] == name)
                    $fatal(1, "dawpa_model: %s line %0d repeats %s", file, number, name);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(handle);

        vcm = parameter_value("vcm");
        t450 = parameter_value("t450");
        t525 = parameter_value("t525");
        t600 = parameter_value("t600");
        t675 = parameter_value("t675");
        t750 = parameter_value("t750");

        // stages 2 to 6 share one schematic and take the s2 figures
        for (int k = 1; k <= 6; k++) begin
            string prefix;
            prefix = (k == 1) ? "s1_" : "s2_";
            gain[k][-1] = parameter_value({prefix, "gain_m"});
            gain[k][0] = parameter_value({prefix, "gain_z"});
            gain[k][1] = parameter_value({prefix, "gain_p"});
            dac[k][-1] = parameter_value({prefix, "dac_m"});
            dac[k][0] = parameter_value({prefix, "dac_z"});
            dac[k][1] = parameter_value({prefix, "dac_p"});
            offset[k][-1] = parameter_value({prefix, "offset_m"});
            offset[k][0] = parameter_value({prefix, "offset_z"});
            offset[k][1] = parameter_value({prefix, "offset_p"});
            trip_h_up[k] = parameter_value({prefix, "trip_h_up"});
            trip_h_down[k] = parameter_value({prefix, "trip_h_down"});
            trip_l_up[k] = parameter_value({prefix, "trip_l_up"});
            trip_l_down[k] = parameter_value({prefix, "trip_l_down"});
            delay[k] = parameter_value({prefix, "delay"});
            tau[k] = parameter_value({prefix, "tau"});
            if (tau[k] <= 0.0)
                $fatal(1, "dawpa_model: %s gives %stau = %g, which must be positive", file, prefix, tau[k]);
        end

        for (int j = 1; j <= 3; j++) begin
            flash_up[j] = parameter_value($sformatf("flash_trip%0d_up", j));
            flash_down[j] = parameter_value($sformatf("flash_trip%0d_down", j));
        end
        flash_delay = parameter_value("flash_delay");

        eoc_busy = parameter_value("eoc_busy");
        for (int k = 1; k <= 6; k++)
            eoc_freeze[k] = parameter_value($sformatf("eoc_fz%0d", k));
        eoc_fzq = parameter_value("eoc_fzq");
        eoc_eoc = parameter_value("eoc_eoc");
        eoc_release = parameter_value("eoc_release");
        noise_rms = parameter_value("noise_rms");
    endtask

    // stage residue in segment d
    function automatic real residue(int k, int d, real vin);
        return vcm - gain[k][d] * (vin - vcm) - gain[k][d] / 2.0 * (dac[k][d] - vcm) + offset[k][d];
    endfunction

    // input noise, drawn at each accepted start
    int seed = 1;
    real noise = 0.0;

    // eoc block
    logic [6:1] freeze;
    logic freeze_q;

    initial begin
        BUSY = 1'b0;
        EOC = 1'b0;
        freeze = '0;
        freeze_q = 1'b0;
    end

    task automatic release_all;
        BUSY = 1'b0;
        freeze = '0;
        freeze_q = 1'b0;
        EOC = 1'b0;
    endtask

    // an accepted start, then each output rises at its own time after it
    always begin : eoc_block
        @(posedge SOC);
        if (ready && RST_N === 1'b1) begin : conversion
            noise = noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
            fork
                #(eoc_busy) BUSY = 1'b1;
                #(eoc_freeze[1]) freeze[1] = 1'b1;
                #(eoc_freeze[2]) freeze[2] = 1'b1;
                #(eoc_freeze[3]) freeze[3] = 1'b1;
                #(eoc_freeze[4]) freeze[4] = 1'b1;
                #(eoc_freeze[5]) freeze[5] = 1'b1;
                #(eoc_freeze[6]) freeze[6] = 1'b1;
                #(eoc_fzq) freeze_q = 1'b1;
                #(eoc_eoc) EOC = 1'b1;
                #(eoc_eoc + eoc_release);
            join
            release_all();
        end
    end

    // reset holds the eoc block idle
    always @(negedge RST_N) begin
        disable eoc_block.conversion;
        release_all();
    end

    // comparators: stage k has h as number 2k - 1 and l as 2k, flash bit j is 12 + j;
    // node 0 is the noisy input and node k the output of stage k
    int first [0:6], last [0:6];
    real trip_up [1:15], trip_down [1:15], wait_ns [1:15];
    logic decision [1:15];
    logic comparator [1:15];
    real due [1:15];
    real next_due = -1.0;

    // freeze latches, transparent while the freeze is low
    always @(comparator[1] or comparator[2] or comparator[3] or comparator[4] or comparator[5] or comparator[6]
             or comparator[7] or comparator[8] or comparator[9] or comparator[10] or comparator[11] or comparator[12]
             or freeze)
        for (int k = 1; k <= 6; k++)
            if (!freeze[k]) begin
                H[k] = comparator[2 * k - 1];
                L[k] = comparator[2 * k];
            end

    always @(comparator[13] or comparator[14] or comparator[15] or freeze_q)
        if (!freeze_q)
            Q = {comparator[15], comparator[14], comparator[13]};

    task setup_comparators;
        for (int k = 1; k <= 6; k++) begin
            trip_up[2 * k - 1] = trip_h_up[k];
            trip_down[2 * k - 1] = trip_h_down[k];
            trip_up[2 * k] = trip_l_up[k];
            trip_down[2 * k] = trip_l_down[k];
            wait_ns[2 * k - 1] = delay[k];
            wait_ns[2 * k] = delay[k];
            first[k - 1] = 2 * k - 1;
            last[k - 1] = 2 * k;
        end
        for (int j = 1; j <= 3; j++) begin
            trip_up[12 + j] = flash_up[j];
            trip_down[12 + j] = flash_down[j];
            wait_ns[12 + j] = flash_delay;
        end
        first[6] = 13;
        last[6] = 15;
        for (int i = 1; i <= 15; i++) begin
            decision[i] = 1'b0;
            comparator[i] = 1'b0;
            due[i] = -1.0;
        end
        H = '0;
        L = '0;
        Q = '0;
    endtask

    // a node's comparators change no decision while it stays between band_low and band_high
    task band(input int node, output real band_low, output real band_high);
        band_low = -1.0e9;
        band_high = 1.0e9;
        for (int i = first[node]; i <= last[node]; i++)
            if (decision[i] && trip_down[i] > band_low)
                band_low = trip_down[i];
            else if (!decision[i] && trip_up[i] < band_high)
                band_high = trip_up[i];
    endtask

    // the output changes a delay after the crossing, found by interpolation within the step;
    // a decision that changes back within the delay never reaches the output
    task decide(input int node, input real now, input real was, input real h,
                output real band_low, output real band_high);
        logic next;
        real crossing;

        for (int i = first[node]; i <= last[node]; i++) begin
            next = decision[i] ? (now >= trip_down[i]) : (now > trip_up[i]);
            if (next != decision[i]) begin
                decision[i] = next;
                due[i] = -1.0;
                crossing = $realtime;
                if (now != was)
                    crossing -= h * (now - (next ? trip_up[i] : trip_down[i])) / (now - was);
                // keep the crossing within the step, since the first decisions start low whatever the input
                // and the first step may move away from a trip point it has already passed
                if (crossing < $realtime - h)
                    crossing = $realtime - h;
                if (crossing > $realtime)
                    crossing = $realtime;
                if (next != comparator[i])
                    due[i] = crossing + wait_ns[i];
            end
        end
        band(node, band_low, band_high);
        schedule();
    endtask

    task schedule;
        next_due = -1.0;
        for (int i = 1; i <= 15; i++)
            if (due[i] >= 0.0 && (next_due < 0.0 || due[i] < next_due))
                next_due = due[i];
    endtask

    task apply_due;
        for (int i = 1; i <= 15; i++)
            if (due[i] >= 0.0 && due[i] <= $realtime + 1.0e-3) begin
                comparator[i] = decision[i];
                due[i] = -1.0;
            end
        schedule();
    endtask

    // chain, stepped in order from the input; h is the step, largest_error the largest
    // distance of a stage from its target at the step's start
    bit configured = 0;
    real h = step;
    real largest_error = 1.0;
    event stepped;

    for (genvar n = 0; n <= 6; n++) begin : node
        real now, was;
        event moved;

        initial begin
            wait (configured);
            now = vcm;
        end
    end

    // each stage lags toward its target with an exact exponential, taking its input
    // as the mean over the step of the node before
    for (genvar k = 1; k <= 6; k++) begin : stage
        real level, slope, target, error, band_low, band_high;
        real decay_short, decay_long, decay_tail;

        initial begin
            wait (configured);
            decay_short = $exp(-step / tau[k]);
            decay_long = $exp(-4.0 * step / tau[k]);
            decay_tail = $exp(-16.0 * step / tau[k]);
            band(k - 1, band_low, band_high);
        end

        initial begin : segment
            int d;
            wait (configured);
            forever begin
                d = int'(H[k]) + int'(L[k]) - 1;
                level = residue(k, d, 0.0);
                slope = -gain[k][d];
                @(H[k] or L[k]);
            end
        end

        always @(node[k - 1].moved) begin
            if (node[k - 1].now < band_low || node[k - 1].now > band_high)
                decide(k - 1, node[k - 1].now, node[k - 1].was, h, band_low, band_high);
            target = level + slope * (node[k - 1].was + node[k - 1].now) / 2.0;
            error = node[k].now - target;
            node[k].was = node[k].now;
            if (h == step)
                node[k].now = target + error * decay_short;
            else if (h == 4.0 * step)
                node[k].now = target + error * decay_long;
            else if (h == 16.0 * step)
                node[k].now = target + error * decay_tail;
            else
                node[k].now = target + error * $exp(-h / tau[k]);
            if (error > largest_error)
                largest_error = error;
            else if (-error > largest_error)
                largest_error = -error;
            -> node[k].moved;
        end
    end

    // flash
    real flash_low, flash_high;

    initial begin
        wait (configured);
        band(6, flash_low, flash_high);
    end

    always @(node[6].moved) begin
        if (node[6].now < flash_low || node[6].now > flash_high)
            decide(6, node[6].now, node[6].was, h, flash_low, flash_high);
        -> stepped;
    end

    // steps end on every comparator output change, grow as the chain settles,
    // and pause while the chain is settled, until the input or a latched bit moves
    bit settled = 0;

    initial begin
        read_parameters();
        if ($value$plusargs("seed=%d", seed))
            $display("dawpa_model: noise seed %0d", seed);
        setup_comparators();
        configured = 1;
        #0 ready = 1;
        forever begin
            if (settled) begin
                @(VIN or noise or H or L);
                largest_error = 1.0;
            end
            h = (largest_error < 1.0e-4) ? 16.0 * step : (largest_error < 1.0e-2) ? 4.0 * step : step;
            if (next_due >= 0.0 && next_due - $realtime < h)
                h = next_due - $realtime;
            if (h < 1.0e-3)
                h = 1.0e-3;
            #(h);
            node[0].was = node[0].now;
            node[0].now = VIN + noise;
            largest_error = (node[0].now > node[0].was) ? node[0].now - node[0].was : node[0].was - node[0].now;
            -> node[0].moved;
            @(stepped);
            if (next_due >= 0.0 && next_due <= $realtime + 1.0e-3) begin
                apply_due();
                largest_error = 1.0;
            end
            settled = (largest_error < 1.0e-6) && (next_due < 0.0);
        end
    end

endmodule
