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

    logic [3:0]  interval;
    logic [3:0]  fine;
    logic [3:0]  even_tap;
    logic [15:0] late;

    assign interval = code[7:4];
    assign fine     = code[3:0];

    // Select the even tap on a and the odd tap on b
    assign even_tap = 4'((5'(interval) + 5'd1) >> 1);

    // Steer pairs below the fine code to the late tap
    assign late   = ~(16'hffff << fine);

    // Latch the decoded lines on the falling reference edge
    // The code is decoded ahead of the registers, so every select comes straight from a
    // register. The lines then settle one clock-to-output after the edge and cannot glitch
    // while a timed edge is still in the line. The kit's falling-edge register with a reset
    // clears it, so the lines that reset high (sel_a[0], sel_b[0] and every pair enable) are
    // held inverted.
    logic [8:0]  sel_a_held;
    logic [7:0]  sel_b_held;
    logic [15:0] pair_a_n_held;
    logic        wide_held;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_a_held    <= '0;
            sel_b_held    <= '0;
            pair_a_n_held <= '0;
            wide_held     <= 1'b0;
        end else begin
            sel_a_held    <= (9'(1) << even_tap) ^ 9'd1;
            sel_b_held    <= (8'(1) << interval[3:1]) ^ 8'd1;
            pair_a_n_held <= interval[0] ? ~late : late;
            wide_held     <= range;
        end
    end

    assign sel_a  = sel_a_held ^ 9'd1;
    assign sel_b  = sel_b_held ^ 8'd1;
    assign pair_a = ~pair_a_n_held;
    assign wide   = wide_held;

    // Complement for the transmission gates
    assign sel_a_n  = ~sel_a;
    assign sel_b_n  = ~sel_b;
    assign wide_n   = ~wide;
    assign pair_a_n = pair_a_n_held;

endmodule
