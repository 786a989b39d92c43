module delay_line (clk, rst_n, din, sel, tap_q, dout);
  input clk;
  input rst_n;
  input din;
  input [1:0] sel;
  output [3:0] tap_q;
  output dout;

  wire lead;
  wire [3:0] tap;
  wire [3:0] shift_q;
  wire [3:0] shift_d;

  upd_dly4_1 u_lead (.A(din), .X(lead));

  upd_pdly4_1 u_pdly0 (.A(lead), .S0(sel[0]), .S1(sel[1]), .X(tap[0]));
  upd_pdly4_1 u_pdly1 (.A(tap[0]), .S0(sel[0]), .S1(sel[1]), .X(tap[1]));
  upd_pdly4_1 u_pdly2 (.A(tap[1]), .S0(sel[0]), .S1(sel[1]), .X(tap[2]));
  upd_pdly4_1 u_pdly3 (.A(tap[2]), .S0(sel[0]), .S1(sel[1]), .X(tap[3]));

  sg13g2_dfrbpq_1 u_tap0 (.CLK(clk), .RESET_B(rst_n), .D(tap[0]), .Q(tap_q[0]));
  sg13g2_dfrbpq_1 u_tap1 (.CLK(clk), .RESET_B(rst_n), .D(tap[1]), .Q(tap_q[1]));
  sg13g2_dfrbpq_1 u_tap2 (.CLK(clk), .RESET_B(rst_n), .D(tap[2]), .Q(tap_q[2]));
  sg13g2_dfrbpq_1 u_tap3 (.CLK(clk), .RESET_B(rst_n), .D(tap[3]), .Q(tap_q[3]));

  // shift chain behind the last tap
  upd_hold1_1 u_hold0 (.A(tap_q[3]), .X(shift_d[0]));
  upd_hold1_1 u_hold1 (.A(shift_q[0]), .X(shift_d[1]));
  upd_hold1_1 u_hold2 (.A(shift_q[1]), .X(shift_d[2]));
  upd_hold1_1 u_hold3 (.A(shift_q[2]), .X(shift_d[3]));

  sg13g2_dfrbpq_1 u_shift0 (.CLK(clk), .RESET_B(rst_n), .D(shift_d[0]), .Q(shift_q[0]));
  sg13g2_dfrbpq_1 u_shift1 (.CLK(clk), .RESET_B(rst_n), .D(shift_d[1]), .Q(shift_q[1]));
  sg13g2_dfrbpq_1 u_shift2 (.CLK(clk), .RESET_B(rst_n), .D(shift_d[2]), .Q(shift_q[2]));
  sg13g2_dfrbpq_1 u_shift3 (.CLK(clk), .RESET_B(rst_n), .D(shift_d[3]), .Q(shift_q[3]));

  assign dout = shift_q[3];
endmodule
