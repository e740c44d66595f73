// Real-number model of the column read path, from the bitlines to the SR latch output.
`timescale 1ns / 1fs

module read_path
  import read_path_pkg::*;
(
  input  logic wordline,    // any wordline of the column is high
  input  logic cell_value,  // value the selected cell holds (1: blb falls, bl stays)
  input  logic az,          // auto-zero closed
  input  logic sae,         // sense enable
  input  real  bounce_mv,   // supply fall and ground rise, each, at sense enable
  output logic sa_q         // SR latch output
);

  real offset_mv;           // threshold of this sense amplifier
  real sensitivity;         // its threshold shift per millivolt of bounce
  real high_time_ns;        // wordline time since the last precharge
  real wordline_rise_ns;
  real split_mv;
  real input_mv;
  real preamp_mv;
  real strongarm_ns;
  real latch_ns;
  logic decided;
  bit  pulse_open;
  int  decision_count;      // odd while the StrongARM decides

  // PARAMETERS AND DRAW
  initial begin
    string file;
    longint unsigned seed;

    sa_q = 1'bx;
    high_time_ns = 0.0;
    pulse_open = 1'b0;
    decision_count = 0;

    if (!$value$plusargs("read_path=%s", file))
      $fatal(1, "read_path: no parameter file, give +read_path=FILE");
    if (load_parameters(file) != 0)
      $fatal(1, "read_path: the parameter file %s could not be read", file);
    if (!$value$plusargs("read_path_seed=%d", seed))
      seed = 1;

    // +read_path_nominal keeps the core without mismatch, as the transistor read deck has it.
    seed_draws(seed);
    offset_mv = offset_mean_mv + offset_sigma_mv * next_normal();
    sensitivity = bounce_sensitivity_mean + bounce_sensitivity_sigma * next_normal();
    if ($test$plusargs("read_path_nominal")) begin
      offset_mv = offset_mean_mv;
      sensitivity = bounce_sensitivity_mean;
    end
  end

  // BITLINE SPLIT
  // Precharge starts as sense enable falls and clears the split. A wordline
  // pulse still open at sense enable counts up to that instant, in either order
  // of two edges at the same time.
  always @(posedge wordline) begin
    pulse_open = 1'b1;
    wordline_rise_ns = $realtime;
  end

  always @(negedge wordline)
    if (pulse_open) begin
      high_time_ns += $realtime - wordline_rise_ns;
      pulse_open = 1'b0;
    end

  // DECISION
  // The StrongARM must decide while sense enable is high. The SR latch then
  // follows on its own, after sense enable has fallen if need be.
  task automatic settle(input int ticket, input logic value, input real decide_ns,
                        input real follow_ns);
    #(decide_ns);
    if (ticket == decision_count && sae === 1'b1) begin
      decision_count++;
      #(follow_ns) sa_q = value;
    end
  endtask

  always @(posedge sae) begin
    decision_count++;

    split_mv = bitline_split_mv(high_time_ns + (pulse_open ? $realtime - wordline_rise_ns : 0.0));
    if (cell_value === 1'b0)
      split_mv = -split_mv;

    // A sense during a write, or with unknown inputs, decides on nothing.
    if (az === 1'b0 && (cell_value === 1'b0 || cell_value === 1'b1)) begin
      input_mv = decision_input_mv(split_mv, offset_mv, bounce_mv, sensitivity);
      preamp_mv = preamp_output_mv(input_mv);
      strongarm_ns = strongarm_time_ns(input_mv);
      latch_ns = latch_time_ns(input_mv);
      decided = (input_mv > 0) ? 1'b1 : (input_mv < 0) ? 1'b0 : 1'bx;
    end else begin
      strongarm_ns = fastest_decision_ns();
      latch_ns = 0.0;
      decided = 1'bx;
    end

    fork
      settle(decision_count, decided, strongarm_ns, latch_ns);
    join_none
  end

  // A StrongARM still deciding when sense enable falls leaves the latch unknown.
  always @(negedge sae) begin
    high_time_ns = 0.0;
    wordline_rise_ns = $realtime;
    if (decision_count % 2 == 1) begin
      sa_q = 1'bx;
      decision_count++;
    end
  end

endmodule
