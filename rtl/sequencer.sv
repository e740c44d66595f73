// Phase sequencer, row decoder and output register of the cansense column.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  row,
  input  logic        write_en,
  input  logic        data_in,
  input  logic        sa_q,
  output logic        pre_n,
  output logic        az,
  output logic        az_n,
  output logic [15:0] wl,
  output logic        wen,
  output logic        din,
  output logic        din_n,
  output logic        sae,
  output logic        data_out
);

  // CLOCK BUFFER
  // Every register and the window latch are clocked from this kit buffer, so the
  // clock power is drawn from the sequencer's own supply. clkbuf_2: behind a
  // clkbuf_1 every phase came later at ss, -40 C, and the sense pulse and
  // data_out worst of all. A clock inverter with the edges renamed draws less,
  // but its negative-edge registers miss the reset release at the slow corner
  // (see the design failures).
  logic clock;

  sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(clk), .X(clock));

  // RESET RELEASE
  // The edge that releases run is e0 of the first access. Its clock is gated off
  // once run is high, because its input never moves. run rises while clock is
  // high, so the gate makes no extra edge.
  logic run;
  logic run_clock;

  sky130_fd_sc_hd__and2b_1 run_clock_gate (.A_N(run), .B(clock), .X(run_clock));

  always_ff @(posedge run_clock or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= 1'b1;

  // PHASE COUNTER
  // count[1] starts sense enable at e4 and, through its inverter, clocks the
  // output register at e0. It drives six gate inputs and a long wire, so its
  // register has the stronger output: with dfrtp_1 at ss, -40 C sense enable
  // rose 1.6 ns after e4 and its pulse was 0.85 ns, too short for the
  // StrongARM; dfrtp_2 gives back 0.1 ns.
  logic [1:0] count;  // Gray: 00 e0-e2, 01 e2-e4, 11 e4-e6, 10 e6-e0
  logic       count1_n;

  // count1_n clocks the output register and drives the wordline gate and the
  // sense path, so its inverter has double drive.
  sky130_fd_sc_hd__inv_2 count1_inverter (.A(count[1]), .Y(count1_n));

  sky130_fd_sc_hd__dfrtp_1 count0_register (.CLK(clock), .D(count1_n), .RESET_B(run), .Q(count[0]));
  sky130_fd_sc_hd__dfrtp_2 count1_register (.CLK(clock), .D(count[0]), .RESET_B(run), .Q(count[1]));

  // WINDOW LATCH
  // Open while clock is low, so window follows count 01 from e3 to e5. count moves
  // only while clock is high, and a late input only delays an edge. A latch clocks
  // fewer devices than a register. It needs no reset: while run is low count is
  // 00, so the latch passes a low window_next in each low phase of the clock, and
  // the wordlines, write enable and sense enable are cleared only once clk has
  // fallen with rst_n low.
  logic window_next;  // e2 to e4
  logic window;       // e3 to e5

  sky130_fd_sc_hd__nor2b_1 window_gate (.A(count[1]), .B_N(count[0]), .Y(window_next));

  sky130_fd_sc_hd__dlxtn_1 window_latch (.D(window_next), .GATE_N(clock), .Q(window));

  // INPUT LATCHES
  // Open from e0 to e2, so the inputs must be valid before e2.
  logic       capture;
  logic [3:0] row_held;
  logic       write_held;
  logic       data_held;

  assign capture = ~count[1] & ~count[0];

  always_latch
    if (capture) begin
      row_held   = row;
      write_held = write_en;
      data_held  = data_in;
    end

  assign din   = data_held;
  assign din_n = ~data_held;

  // PHASE DRIVERS
  // The phase lines come from kit gates placed here, because synthesis once folded
  // the e3 edges into a deep shared decoder that put the wordline after sense
  // enable at the slow corner. az_n follows az by one stage, so the dummy switch
  // takes its charge after the switch has opened.
  //
  // Auto-zero opens with the window at e3, with the precharge, and closes after
  // sense enable has fallen. The offset referred to the bitlines is the
  // StrongARM's own offset over the preamplifier's gain at sense enable, which
  // grows with the time that the split has had, and at ss, -40 C the wordline
  // reaches half supply 2.3 ns after e3. Both paths into sense enable therefore
  // pass a clkdlybuf4s50_1 and a shorter delay cell, which move the whole pulse
  // later, so sense enable rises about 1.5 ns after the wordline at every
  // corner. dlygate4sd3_1 is no use here: by the kit's models it is faster at
  // ss, -40 C than at tt.
  //
  // Sense enable falls two inverters behind the delayed window, the precharge
  // starts one inverter later and auto-zero closes after one more, so the
  // StrongARM's reset kick lands before auto-zero closes. Opening auto-zero at
  // e3 rather than e2 keeps its settling window as long as before. The gate of
  // az has double drive because az_n must settle before the next e0 at the
  // slow Liberty. and2_2 drives sense enable, the StrongARM's clock inverter
  // and its wire: with and2_1 the pulse shrank.
  logic       window_slow;
  logic       window_late;
  logic [3:0] window_delay;
  logic       count_high;
  logic       count_late;
  logic       sense_count;

  sky130_fd_sc_hd__clkdlybuf4s50_1 sense_window_delay_0 (.A(window), .X(window_slow));
  sky130_fd_sc_hd__dlygate4sd1_1 sense_window_delay_1 (.A(window_slow), .X(window_late));
  sky130_fd_sc_hd__inv_1    sense_window_inverter_0 (.A(window_late), .Y(window_delay[0]));
  sky130_fd_sc_hd__inv_1    sense_window_inverter_1 (.A(window_delay[0]), .Y(window_delay[1]));
  sky130_fd_sc_hd__inv_1    sense_window_inverter_2 (.A(window_delay[1]), .Y(window_delay[2]));
  sky130_fd_sc_hd__inv_1    sense_window_inverter_3 (.A(window_delay[2]), .Y(window_delay[3]));
  sky130_fd_sc_hd__inv_1    sense_count_inverter (.A(count1_n), .Y(count_high));
  sky130_fd_sc_hd__clkdlybuf4s50_1 sense_count_delay_0 (.A(count_high), .X(count_late));
  sky130_fd_sc_hd__dlymetal6s2s_1 sense_count_delay_1 (.A(count_late), .X(sense_count));
  sky130_fd_sc_hd__and2_2   sense_gate (.A(window_delay[1]), .B(sense_count), .X(sae));
  sky130_fd_sc_hd__o21bai_2 autozero_gate (.A1(window_delay[3]), .A2(window), .B1_N(write_held), .Y(az));
  sky130_fd_sc_hd__inv_2    autozero_inverter (.A(az), .Y(az_n));

  assign wen = window & write_held;

  // ROW SELECT
  // The wordlines are enabled from e3 to e4 on a read and to e5 on a write. The
  // row bits settle while the input latches are open, when the enable is low.
  logic       wordline_enable_n;
  logic [3:0] group_mismatch;
  logic [3:0] group_enable;
  logic [3:0] member_select;

  sky130_fd_sc_hd__o21ai_2 wordline_gate (.A1(write_held), .A2(count1_n), .B1(window), .Y(wordline_enable_n));

  for (genvar index = 0; index < 4; index++) begin : select
    assign group_mismatch[index] = row_held[3:2] != index;
    assign member_select[index]  = row_held[1:0] == index;
  end

  // A group enable drives four wordline drivers, the interlock's NOR and the
  // longest wire of the sequencer. nor2_1 rose too slowly through its two
  // PMOS, so a read's wordline came late and the split at sense enable missed
  // its row at ss; nor2_2 keeps it. Each wordline is two access gates and a
  // short wire; and2_1 drivers drew no less and thinned the split at fs, so
  // and2_2 stays (see the design failures).
  for (genvar group = 0; group < 4; group++) begin : row_group
    sky130_fd_sc_hd__nor2_2 enable_gate (.A(wordline_enable_n), .B(group_mismatch[group]), .Y(group_enable[group]));
    for (genvar member = 0; member < 4; member++) begin : row_member
      sky130_fd_sc_hd__and2_2 wordline_driver (
        .A(group_enable[group]), .B(member_select[member]), .X(wl[4 * group + member]));
    end
  end

  // PRECHARGE INTERLOCK
  // pre_n is high from e3 to e5, and after e5 it falls only once sense enable has
  // ended, every group enable is low and a delay cell has passed. A write's
  // wordline falls one gate after its group enable; pre_n falls after a slow
  // four-input NOR, the delay cell and its own gate, so the precharge never
  // turns on under an open wordline. At e3 the window raises pre_n two stages
  // after its own rise, before any group enable can rise.
  logic groups_off;
  logic groups_off_late;

  sky130_fd_sc_hd__nor4_1 groups_off_gate (
    .A(group_enable[0]), .B(group_enable[1]), .C(group_enable[2]), .D(group_enable[3]), .Y(groups_off));
  sky130_fd_sc_hd__dlygate4sd1_1 groups_off_delay (.A(groups_off), .X(groups_off_late));
  sky130_fd_sc_hd__nand3b_1 precharge_gate (
    .A_N(window), .B(window_delay[2]), .C(groups_off_late), .Y(pre_n));

  // OUTPUT REGISTER
  // Clocked at e0 by the rise of count1_n, so it loads once an access and not
  // every cycle. The input latches open only after count[1] has fallen, so
  // write_held still belongs to the access just ended. dfrtp_4 drives data_out:
  // with a dfrtn_1 on the fall of count[1], data_out at ss and sf, -40 C was
  // still moving 2 ns after e0. This register settles it at sf but not at ss,
  // which stays on the pending list.
  logic output_next;

  assign output_next = write_held ? data_out : sa_q;

  sky130_fd_sc_hd__dfrtp_4 output_register (.CLK(count1_n), .D(output_next), .RESET_B(run), .Q(data_out));

endmodule
