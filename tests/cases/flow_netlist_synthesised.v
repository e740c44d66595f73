module sequencer(clk, \row[0] , data_out);
  input clk;
  sky130_fd_sc_hd__clkbuf_1 clock_buffer (
    .A(clk),
    .X(clock)
  );
  sky130_fd_sc_hd__nor2_1 \row_group[0].enable_gate  (
    .A(wordline_enable_n),
    .B(\group_mismatch[0] ),
    .Y(\group_enable[0] )
  );
  sky130_fd_sc_hd__dfrtn_1 _21_ (
    .CLK_N(\count[1] ),
    .D(_00_),
    .Q(data_out),
    .RESET_B(run)
  );
  sky130_fd_sc_hd__mux2_1 _14_ (
    .A0(sa_q),
    .A1(data_out),
    .S(write_held),
    .X(_00_)
  );
endmodule
