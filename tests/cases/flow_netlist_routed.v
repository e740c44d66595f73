module sequencer (clk,
    \row[0] ,
    data_out);
 input clk;

 sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(clk),
    .X(clock));
 sky130_fd_sc_hd__nor2_2 \row_group[0].enable_gate  (.A(wordline_enable_n),
    .B(\group_mismatch[0] ),
    .Y(\group_enable[0] ));
 sky130_fd_sc_hd__dfrtn_1 _21_ (.CLK_N(\count[1] ),
    .D(net5),
    .Q(data_out),
    .RESET_B(run));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(_00_),
    .X(net5));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_clock (.A(clock),
    .X(clknet_0_clock));
endmodule
