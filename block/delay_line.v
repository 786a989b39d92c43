module delay_line (clk, rst_n, din, sel, tap_q, dout, any_q);
  input clk;
  input rst_n;
  input din;
  input [1:0] sel;
  output [3:0] tap_q;
  output dout;
  output any_q;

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

  // domino OR of the four captured taps: low-transparent latches hold them while clk is high, and an AND with clk
  // keeps every input of the gate low while clk is low, as its input rule needs. X is valid while clk is high and
  // falls about 0.2 ns after clk does, at the edge where a flip-flop on the inverted clock takes it, so a hold-fix
  // cell delays it.
  wire [3:0] held;
  wire [3:0] any_in;
  wire any_x;
  wire any_d;
  wire clk_n;

  sg13g2_dllrq_1 u_held0 (.GATE_N(clk), .RESET_B(rst_n), .D(tap_q[0]), .Q(held[0]));
  sg13g2_dllrq_1 u_held1 (.GATE_N(clk), .RESET_B(rst_n), .D(tap_q[1]), .Q(held[1]));
  sg13g2_dllrq_1 u_held2 (.GATE_N(clk), .RESET_B(rst_n), .D(tap_q[2]), .Q(held[2]));
  sg13g2_dllrq_1 u_held3 (.GATE_N(clk), .RESET_B(rst_n), .D(tap_q[3]), .Q(held[3]));

  sg13g2_and2_1 u_gate0 (.A(clk), .B(held[0]), .X(any_in[0]));
  sg13g2_and2_1 u_gate1 (.A(clk), .B(held[1]), .X(any_in[1]));
  sg13g2_and2_1 u_gate2 (.A(clk), .B(held[2]), .X(any_in[2]));
  sg13g2_and2_1 u_gate3 (.A(clk), .B(held[3]), .X(any_in[3]));

  upd_domor4_1 u_domor (.CLK(clk), .A(any_in[0]), .B(any_in[1]), .C(any_in[2]), .D(any_in[3]), .X(any_x));
  upd_hold1_1 u_any_hold (.A(any_x), .X(any_d));
  sg13g2_inv_1 u_clk_n (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 u_any (.CLK(clk_n), .RESET_B(rst_n), .D(any_d), .Q(any_q));
endmodule
