// Behavioural 16-row column around the read-path model.
`timescale 1ns / 1ps

module column (
  input  logic        pre_n,
  input  logic        az,
  input  logic [15:0] wl,
  input  logic        wen,
  input  logic        din,
  input  logic        din_n,
  input  logic        sae,
  input  real         bounce_mv,
  output logic        sa_q
);

  logic stored [16];
  logic cell_value;  // bit that the open row puts on the bitlines
  logic wordline;
  logic decided;     // the last sense was a read
  logic model_q;

  initial begin
    for (int index = 0; index < 16; index++)
      stored[index] = 1'bx;
    cell_value = 1'bx;
    decided    = 1'b0;
  end

  assign wordline = |wl;

  // WRITE
  // An unknown control or data line leaves the row unknown, so a bad write cannot
  // pass as a good one.
  always @(wl or wen or din or din_n)
    for (int index = 0; index < 16; index++)
      if (wl[index] !== 1'b0 && wen !== 1'b0)
        stored[index] = (wl[index] === 1'b1 && wen === 1'b1 && din_n === ~din) ? din : 1'bx;

  // READ
  // Two open rows, an unknown wordline or a precharge still on leave no defined split.
  always @(wl or pre_n)
    if (wl !== 16'b0) begin
      if ($isunknown(wl) || $countones(wl) != 1 || pre_n !== 1'b1)
        cell_value = 1'bx;
      else
        for (int index = 0; index < 16; index++)
          if (wl[index])
            cell_value = stored[index];
    end

  read_path sense (
    .wordline   (wordline),
    .cell_value (cell_value),
    .az         (az),
    .sae        (sae),
    .bounce_mv  (bounce_mv),
    .sa_q       (model_q)
  );

  // LATCH OUTPUT
  // The StrongARM decides nothing before the first read or on a write, so the SR
  // latch output is unknown from then until the next read has been sensed.
  always @(sae)
    if (sae === 1'b1)
      decided = (az === 1'b0);
    else if (sae !== 1'b0)
      decided = 1'b0;

  assign sa_q = decided ? model_q : 1'bx;

endmodule
