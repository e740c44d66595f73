// One read of each value through the read-path model, timed from the wordline at 50%.
`timescale 1ns / 1fs

module read_once;
  import read_path_pkg::*;

  logic wordline = 1'b0;
  logic cell_value = 1'b1;
  logic az = 1'b1;
  logic sae = 1'b0;
  real  bounce_mv = 0.0;
  logic sa_q;

  real wordline_ns;
  real latched_ns;
  real read_ns [2];
  real split_mv [2];

  read_path path (.*);

  // EACH READ
  // The access follows the sequencer: auto-zero opens, the wordline rises and
  // stays high for its measured width, and sense enable follows the wordline by
  // the measured interval and stays high for its measured width. At the slow
  // corners the wordline falls before sense enable rises. The latch output is
  // awaited for 5 ns from the wordline.
  task automatic read(input logic value, input int index);
    cell_value = value;
    #5 az = 1'b0;
    #1.25 wordline = 1'b1;
    wordline_ns = $realtime;
    latched_ns = -1.0;
    fork
      begin
        #(wordline_width_ns) wordline = 1'b0;
      end
      begin
        #(wordline_to_sense_ns) sae = 1'b1;
        #(sense_width_ns) sae = 1'b0;
      end
      begin
        @(sa_q);
        latched_ns = $realtime;
      end
    join_none
    #5;
    disable fork;
    az = 1'b1;
    split_mv[index] = path.split_mv;
    if (latched_ns < 0 || sa_q !== value) begin
      $display("model read of %0d: the latch output is %b, not %0d, 5 ns after the wordline",
               value, sa_q, value);
      $fatal(1);
    end
    read_ns[index] = latched_ns - wordline_ns;
  endtask

  initial begin
    #1;
    read(1'b1, 1);
    read(1'b0, 0);
    $display("model_read_one_ns = %.5f", read_ns[1]);
    $display("model_read_zero_ns = %.5f", read_ns[0]);
    $display("model_split_one_mv = %.4f", split_mv[1]);
    $display("model_split_zero_mv = %.4f", -split_mv[0]);
    $finish;
  end

endmodule
