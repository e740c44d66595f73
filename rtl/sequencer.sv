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

  // RESET RELEASE
  // The edge that releases run is e0 of the first access.
  logic run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= 1'b1;

  // PHASE COUNTER
  logic [1:0] count;  // Gray: 00 e0-e2, 01 e2-e4, 11 e4-e6, 10 e6-e0

  always_ff @(posedge clk or negedge run)
    if (!run) count <= 2'b00;
    else      count <= {count[0], ~count[1]};

  // HALF-CYCLE REGISTER
  // It toggles on every falling edge, so it is low from e3 to e5 and from e7 to e1.
  // Only its own output feeds it, because a half-cycle path through decode
  // logic misses 1.25 ns at the slow corner.
  logic half;

  always_ff @(negedge clk or negedge run)
    if (!run) half <= 1'b0;
    else      half <= ~half;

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

  // PHASES
  logic az_open;  // e2 to e5 of a read

  assign az_open = ~write_held & count[0] & ~(half & count[1]);

  assign wen   = ~half & count[0] & write_held;
  assign az    = ~az_open;
  assign az_n  = az_open;
  assign din   = data_held;
  assign din_n = ~data_held;

  // ROW SELECT
  // Settled from e2, a half cycle before the wordline rises. A read select ends at e4.
  logic [3:0] group_select_n;
  logic [3:0] member_select;

  for (genvar index = 0; index < 4; index++) begin : select
    assign group_select_n[index] = ~(count[0] & (write_held | ~count[1]) & (row_held[3:2] == index));
    assign member_select[index]  = row_held[1:0] == index;
  end

  // PHASE DRIVERS
  // The edges at e3 go from half through kit gates placed here, because synthesis
  // merged them into a deep shared decoder that put the wordline after sense enable
  // at the slow corner. half loads six gate inputs only, to keep its clock-rate
  // switching small. Sense enable ends at e5, so the StrongARM reset kick falls at
  // the start of the auto-zero window and not 2.5 ns before its release.
  logic       count0_n;
  logic [3:0] group_enable;

  assign count0_n = ~count[0];

  sky130_fd_sc_hd__nor2_2 precharge_gate (.A(half), .B(count0_n), .Y(pre_n));
  sky130_fd_sc_hd__and3b_2 sense_gate   (.A_N(half), .B(count[1]), .C(count[0]), .X(sae));

  for (genvar group = 0; group < 4; group++) begin : row_group
    sky130_fd_sc_hd__nor2_1 enable_gate (.A(half), .B(group_select_n[group]), .Y(group_enable[group]));
    for (genvar member = 0; member < 4; member++) begin : row_member
      sky130_fd_sc_hd__and2_2 wordline_gate (
        .A(group_enable[group]), .B(member_select[member]), .X(wl[4 * group + member]));
    end
  end

  // OUTPUT REGISTER
  // Loaded at e0 after a read only, so a write never passes the latch state on.
  always_ff @(posedge clk or negedge run)
    if (!run)                                   data_out <= 1'b0;
    else if (count == 2'b10 && !write_held)     data_out <= sa_q;

endmodule
