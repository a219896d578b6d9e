// Sumskew code decoder

// Set a 1 ps time unit, because the ngspice co-simulation steps Icarus in units.
`timescale 1ps / 1ps

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        range,
    output logic [8:0]  sel_a,
    output logic [8:0]  sel_a_n,
    output logic [7:0]  sel_b,
    output logic [7:0]  sel_b_n,
    output logic        wide,
    output logic        wide_n,
    output logic [15:0] pair_a,
    output logic [15:0] pair_a_n
);

    logic [7:0]  code_q;
    logic        range_q;
    logic [3:0]  interval;
    logic [3:0]  fine;
    logic [3:0]  even_tap;
    logic [15:0] late;

    // Latch on the falling reference edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q  <= 8'd0;
            range_q <= 1'b0;
        end else begin
            code_q  <= code;
            range_q <= range;
        end
    end

    assign interval = code_q[7:4];
    assign fine     = code_q[3:0];

    // Select the even tap on a and the odd tap on b
    assign even_tap = 4'((5'(interval) + 5'd1) >> 1);
    assign sel_a    = 9'(1) << even_tap;
    assign sel_b    = 8'(1) << interval[3:1];

    // Steer pairs below the fine code to the late tap
    assign late   = ~(16'hffff << fine);
    assign pair_a = interval[0] ? late : ~late;

    assign wide = range_q;

    // Complement for the transmission gates
    assign sel_a_n  = ~sel_a;
    assign sel_b_n  = ~sel_b;
    assign wide_n   = ~range_q;
    assign pair_a_n = ~pair_a;

endmodule
