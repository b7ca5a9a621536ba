/* made-up gate netlist in the form that Yosys writes */

module toggle(CLK, PD, Q, QB);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  output Q;
  wire Q;
  output QB;
  wire QB;
  wire _0_;
  wire \state[0] ;
  wire _1_;
  sg13g2_inv_1 _2_ (
    .A(PD),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 _3_ (
    .RESET_B(_0_),
    .CLK(CLK),
    .D(_1_),
    .Q(\state[0] ),
    .Q_N()
  );
  sg13g2_nand2_1 _4_ (
    .B(\state[0] ),
    .A(_1_),
    .Y(QB)
  );
  sg13g2_inv_1 _5_ (
    .A(QB),
    .Y(Q)
  );
  sg13g2_tiehi _6_ (
    .L_HI(_1_)
  );
endmodule
