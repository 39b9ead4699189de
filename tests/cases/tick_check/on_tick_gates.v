// Gate-level case: sum loads only while tick is high, history at every edge.
module on_tick_gates (clk, rst_n, in0, in1, out0);
  input clk, rst_n, in0, in1;
  output out0;
  wire tick, tick_n, d0, d1, sum0, sum1, next0, history0;

  sky130_fd_sc_hd__dfrtp_1 \tick$_DFF_PN0_ (.CLK(clk), .D(tick_n), .RESET_B(rst_n), .Q(tick));
  sky130_fd_sc_hd__inv_1 u_tick (.A(tick), .Y(tick_n));

  sky130_fd_sc_hd__xor2_1 u_next (.A(sum0), .B(in0), .X(next0));
  sky130_fd_sc_hd__mux2_1 u_load0 (.A0(sum0), .A1(next0), .S(tick), .X(d0));
  sky130_fd_sc_hd__mux2_1 u_load1 (.A0(sum1), .A1(in1), .S(tick), .X(d1));
  sky130_fd_sc_hd__dfrtp_1 \sum[0]$_DFFE_PN0P_ (.CLK(clk), .D(d0), .RESET_B(rst_n), .Q(sum0));
  sky130_fd_sc_hd__dfrbp_1 \sum[1]$_DFFE_PN0P_ (.CLK(clk), .D(d1), .RESET_B(rst_n), .Q(sum1), .Q_N());

  sky130_fd_sc_hd__dfrtp_1 \history$_DFF_PN0_ (.CLK(clk), .D(in0), .RESET_B(rst_n), .Q(history0));
  sky130_fd_sc_hd__and2_1 u_out (.A(sum1), .B(history0), .X(out0));
endmodule
