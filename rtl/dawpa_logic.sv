`timescale 1ns / 1ps

module dawpa_logic (
    input  logic       rst_n,
    input  logic       busy,
    input  logic       eoc,
    input  logic [6:1] h,
    input  logic [6:1] l,
    input  logic [3:1] q,
    output logic [7:0] code,
    output logic       valid
);

    // correction: stage k weighs 2^(7-k), and each stage inverts its residue, so signs alternate
    logic signed [9:0] term [1:6];

    for (genvar k = 1; k <= 6; k++) begin : g_stage
        wire signed [9:0] decision = $signed({9'd0, h[k]}) + $signed({9'd0, l[k]}) - 10'sd1;
        assign term[k] = (k % 2 == 1) ? (decision <<< (7 - k)) : -(decision <<< (7 - k));
    end

    wire signed [9:0] flash = $signed({9'd0, q[1]}) + $signed({9'd0, q[2]}) + $signed({9'd0, q[3]});
    wire signed [9:0] sum = 10'sd126 + term[1] + term[2] + term[3] + term[4] + term[5] + term[6] + flash;
    wire [7:0] corrected = (sum < 0) ? 8'd0 : (sum > 10'sd255) ? 8'd255 : sum[7:0];

    always_ff @(posedge eoc or negedge rst_n)
        if (!rst_n)
            code <= 8'd0;
        else
            code <= corrected;

    // valid: a toggle on each conversion start against its copy at each end.
    // the done flag keeps valid low from reset until the first end of conversion.
    logic started, ended, done;

    always_ff @(posedge busy or negedge rst_n)
        if (!rst_n)
            started <= 1'b0;
        else
            started <= ~started;

    always_ff @(posedge eoc or negedge rst_n)
        if (!rst_n) begin
            ended <= 1'b0;
            done  <= 1'b0;
        end else begin
            ended <= started;
            done  <= 1'b1;
        end

    assign valid = done && (started == ended);

endmodule
