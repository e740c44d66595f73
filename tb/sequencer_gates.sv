// Synthesised sequencer netlist behind the vector ports of the RTL.
`timescale 1ns / 1ps

module sequencer_gates (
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

  // Yosys splits the vector ports into one escaped name a bit.
  sequencer gates (
    .clk(clk), .rst_n(rst_n),
    .\row[0] (row[0]), .\row[1] (row[1]), .\row[2] (row[2]), .\row[3] (row[3]),
    .write_en(write_en), .data_in(data_in), .sa_q(sa_q),
    .pre_n(pre_n), .az(az), .az_n(az_n),
    .\wl[0] (wl[0]), .\wl[1] (wl[1]), .\wl[2] (wl[2]), .\wl[3] (wl[3]),
    .\wl[4] (wl[4]), .\wl[5] (wl[5]), .\wl[6] (wl[6]), .\wl[7] (wl[7]),
    .\wl[8] (wl[8]), .\wl[9] (wl[9]), .\wl[10] (wl[10]), .\wl[11] (wl[11]),
    .\wl[12] (wl[12]), .\wl[13] (wl[13]), .\wl[14] (wl[14]), .\wl[15] (wl[15]),
    .wen(wen), .din(din), .din_n(din_n), .sae(sae), .data_out(data_out)
  );

endmodule
