/* Half adder mapped by hand */

module half_adder(a, b, sum, carry);
  input a;
  wire a;
  input b;
  wire b;
  output sum;
  wire sum;
  output carry;
  wire carry;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__xor2_1 _2_ (
    .A(a),
    .B(b),
    .X(sum)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(a),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(b),
    .Y(_1_)
  );
  sky130_fd_sc_hd__nor2_1 _5_ (
    .A(_0_),
    .B(_1_),
    .Y(carry)
  );
endmodule
