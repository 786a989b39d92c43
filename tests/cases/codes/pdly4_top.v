module pdly4_top (din, s0, s1, dout);
  input din, s0, s1;
  output dout;
  upd_pdly4_1 delay (.X(dout), .A(din), .S0(s0), .S1(s1));
endmodule
