/* Hand-written in the form Yosys writes with -noattr -noexpr */

module small(a, b, en, y, q);
  input a;
  wire a;
  input b;
  wire b;
  input en;
  wire en;
  output [1:0] y;
  wire [1:0] y;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  wire [1:0] stage;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(1'b1),
    .Y(stage[0])
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(stage[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfbbn_1 _4_ (
    .CLK_N(b),
    .D(_0_),
    .Q(stage[1]),
    .RESET_B(en),
    .SET_B(_1_)
  );
  sky130_fd_sc_hd__conb_1 _5_ (
    .HI(_1_)
  );
  assign y = stage;
  assign q = stage[1];
endmodule
