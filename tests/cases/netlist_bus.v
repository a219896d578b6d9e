module bus(d, q);
  input [3:0] d;
  wire [3:0] d;
  output [3:0] q;
  wire [3:0] q;
  wire [1:0] inner;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(d[0]),
    .Y(q[0])
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(d[1]),
    .Y(inner[1])
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(d[2]),
    .Y(inner[0])
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(d[3]),
    .Y(q[3])
  );
  assign q[2:1] = inner;
endmodule
