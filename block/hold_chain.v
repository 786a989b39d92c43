// eight flip-flops with direct Q to D paths and no hold-fix cell, for hold repair to fill
module hold_chain (clk, rst_n, din, dout);
  input clk;
  input rst_n;
  input din;
  output dout;

  wire [8:0] stage;

  assign stage[0] = din;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : chain
      sg13g2_dfrbpq_1 u_flop (.CLK(clk), .RESET_B(rst_n), .D(stage[i]), .Q(stage[i + 1]));
    end
  endgenerate

  assign dout = stage[8];
endmodule
