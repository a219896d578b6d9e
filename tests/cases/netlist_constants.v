module constants(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output z;
  wire z;
  wire high;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(a),
    .B(1'h1),
    .Y(y)
  );
  sky130_fd_sc_hd__nor2_1 _1_ (
    .A(high),
    .B(1'b0),
    .Y(z)
  );
  assign high = 1'b1;
endmodule
