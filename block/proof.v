// Every Emcasc row cell: inverter chains, tied inverters, a dual-rail XOR and multiplexer, and dual-edge flip-flops.
module em_proof (
  input  wire [3:0] a,
  input  wire       clk,
  output wire [3:0] y,
  output wire [1:0] high,
  output wire [1:0] low,
  output wire       pick,
  output wire       pick_n,
  output wire [1:0] held
);

  wire [3:0] stage0, stage1, stage2, stage3, stage4;
  wire tie_high, tie_low;

  // INVERTER CHAINS
  em_inv_1 chain0_0 (.A(a[0]),      .Y(stage0[0]));
  em_inv_1 chain0_1 (.A(stage0[0]), .Y(stage1[0]));
  em_inv_1 chain0_2 (.A(stage1[0]), .Y(stage2[0]));
  em_inv_1 chain0_3 (.A(stage2[0]), .Y(stage3[0]));
  em_inv_1 chain0_4 (.A(stage3[0]), .Y(stage4[0]));
  em_inv_1 chain0_5 (.A(stage4[0]), .Y(y[0]));

  em_inv_1 chain1_0 (.A(a[1]),      .Y(stage0[1]));
  em_inv_1 chain1_1 (.A(stage0[1]), .Y(stage1[1]));
  em_inv_1 chain1_2 (.A(stage1[1]), .Y(stage2[1]));
  em_inv_1 chain1_3 (.A(stage2[1]), .Y(stage3[1]));
  em_inv_1 chain1_4 (.A(stage3[1]), .Y(stage4[1]));
  em_inv_1 chain1_5 (.A(stage4[1]), .Y(y[1]));

  em_inv_1 chain2_0 (.A(a[2]),      .Y(stage0[2]));
  em_inv_1 chain2_1 (.A(stage0[2]), .Y(stage1[2]));
  em_inv_1 chain2_2 (.A(stage1[2]), .Y(stage2[2]));
  em_inv_1 chain2_3 (.A(stage2[2]), .Y(stage3[2]));
  em_inv_1 chain2_4 (.A(stage3[2]), .Y(stage4[2]));
  em_inv_1 chain2_5 (.A(stage4[2]), .Y(y[2]));

  em_inv_1 chain3_0 (.A(a[3]),      .Y(stage0[3]));
  em_inv_1 chain3_1 (.A(stage0[3]), .Y(stage1[3]));
  em_inv_1 chain3_2 (.A(stage1[3]), .Y(stage2[3]));
  em_inv_1 chain3_3 (.A(stage2[3]), .Y(stage3[3]));
  em_inv_1 chain3_4 (.A(stage3[3]), .Y(stage4[3]));
  em_inv_1 chain3_5 (.A(stage4[3]), .Y(y[3]));

  // TIED INVERTERS
  em_conb_1 tie (.HI(tie_high), .LO(tie_low));

  em_inv_1 high_0 (.A(tie_low),  .Y(high[0]));
  em_inv_1 high_1 (.A(tie_low),  .Y(high[1]));
  em_inv_1 low_0  (.A(tie_high), .Y(low[0]));
  em_inv_1 low_1  (.A(tie_high), .Y(low[1]));

  // DUAL RAIL
  // em_inv_1 makes each complement rail, and the XOR feeds the multiplexer on both rails.
  wire [3:0] a_n;
  wire parity, parity_n;
  em_inv_1 rail_0 (.A(a[0]), .Y(a_n[0]));
  em_inv_1 rail_1 (.A(a[1]), .Y(a_n[1]));
  em_inv_1 rail_2 (.A(a[2]), .Y(a_n[2]));
  em_inv_1 rail_3 (.A(a[3]), .Y(a_n[3]));

  em_dcvs_xor2_1 parity_gate (.A(a[0]), .AN(a_n[0]), .B(a[1]), .BN(a_n[1]), .X(parity), .XN(parity_n));
  em_dcvs_mux2_1 pick_gate (.A0(parity), .A0N(parity_n), .A1(a[2]), .A1N(a_n[2]), .S(a[3]), .SN(a_n[3]),
                            .X(pick), .XN(pick_n));

  // DUAL-EDGE FLIP-FLOPS
  // The multiplexer's output passes through two em_detff_1 on both edges of clk.
  em_detff_1 hold_0 (.CLK(clk), .D(pick), .Q(held[0]));
  em_detff_1 hold_1 (.CLK(clk), .D(held[0]), .Q(held[1]));

endmodule
