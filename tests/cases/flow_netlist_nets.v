module sequencer(clk, \row[0] , data_out);
  input clk;
  wire clk;
  input \row[0] ;
  wire \row[0] ;
  output data_out;
  wire data_out;
  wire [1:0] count;
  wire _00_;
  wire \group_enable[3] ;
  sky130_fd_sc_hd__dfrtn_1 _21_ (
    .CLK_N(count[1]),
    .D(_00_),
    .Q(data_out),
    .RESET_B(\group_enable[3] )
  );
endmodule
