// Read-path model through a read, a write, a held state, a short sense and an empty read.
`timescale 1ns / 1fs

module model_sequence_tb;
  logic wordline = 1'b0;
  logic cell_value = 1'b1;
  logic az = 1'b1;
  logic sae = 1'b0;
  real  bounce_mv = 0.0;
  logic sa_q;

  read_path path (.*);

  function automatic int state(input logic value);
    return (value === 1'b1) ? 1 : (value === 1'b0) ? 0 : 2;
  endfunction

  task automatic access(input logic value, input logic write, input real wordline_ns,
                        input real sense_delay_ns, input real sense_ns);
    cell_value = value;
    az = write;
    #1;
    fork
      if (wordline_ns > 0) begin
        wordline = 1'b1;
        #(wordline_ns) wordline = 1'b0;
      end
      begin
        #(sense_delay_ns) sae = 1'b1;
        #(sense_ns) sae = 1'b0;
      end
    join
    #3 az = 1'b1;
  endtask

  initial begin
    #1 $display("state_start = %0d", state(sa_q));
    access(1'b1, 1'b0, 1.0, 1.0, 1.2);
    $display("state_read_one = %0d", state(sa_q));
    access(1'b0, 1'b1, 2.5, 1.25, 1.25);
    $display("state_write = %0d", state(sa_q));
    access(1'b0, 1'b0, 1.0, 1.0, 1.2);
    #20 $display("state_held_zero = %0d", state(sa_q));
    access(1'b1, 1'b0, 1.0, 1.0, 0.3);
    $display("state_short_sense = %0d", state(sa_q));
    access(1'b1, 1'b0, 1.0, 1.0, 1.2);
    access(1'b0, 1'b0, 0.0, 1.0, 1.2);
    $display("state_no_split = %0d", state(sa_q));
    $finish;
  end
endmodule
