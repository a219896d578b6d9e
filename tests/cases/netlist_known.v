/* Three kit cells, pins written in Liberty order */

module known(clk, rst_n, a, b, s, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  input b;
  wire b;
  input s;
  wire s;
  output q;
  wire q;
  output y;
  wire y;
  wire _0_;
  wire mixed;
  sky130_fd_sc_hd__a21oi_1 _1_ (
    .A1(a),
    .A2(b),
    .B1(s),
    .Y(_0_)
  );
  sky130_fd_sc_hd__mux2_1 _2_ (
    .X(mixed),
    .S(s),
    .A1(_0_),
    .A0(a)
  );
  sky130_fd_sc_hd__dfrtn_1 _3_ (
    .CLK_N(clk),
    .D(mixed),
    .Q(q),
    .RESET_B(rst_n)
  );
  assign y = mixed;
endmodule
