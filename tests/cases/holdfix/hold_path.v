module hold_path (CLK, RESET_B, D, Q);
  input CLK, RESET_B, D;
  output Q;
  wire launched, held;

  sg13g2_dfrbpq_1 launch (.CLK(CLK), .RESET_B(RESET_B), .D(D), .Q(launched));
  upd_hold1_1 fix (.A(launched), .X(held));
  sg13g2_dfrbpq_1 capture (.CLK(CLK), .RESET_B(RESET_B), .D(held), .Q(Q));
endmodule
