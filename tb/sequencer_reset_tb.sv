// Reset test of the sequencer at eight release offsets.
`timescale 1ns / 1ps

// The RTL, or the synthesised netlist with -DSEQUENCER=sequencer_gates
`ifndef SEQUENCER
`define SEQUENCER sequencer
`endif

module sequencer_reset_tb;

  localparam real HALF     = 1.25;  // ns, 400 MHz clock
  localparam real SETTLE   = 0.25;  // edge to settled phase line, the kit latch's unit delay included
  localparam real BASE     = 11.25; // rising edge before every release
  localparam int  TRIALS   = 8;
  localparam int  ACCESSES = 14;

  // Release offsets after the rising edge at BASE, in ps, near both clock edges
  int release_ps [TRIALS] = '{10, 300, 700, 1200, 1240, 1260, 1900, 2490};

  // ACCESS LIST
  // A write comes first and writes follow one another, so that a load of data_out
  // after a write would take an unknown sa_q.
  logic [3:0] access_row   [ACCESSES] = '{5, 10, 5, 5, 10, 3, 12, 3, 5, 12, 10, 10, 0, 0};
  logic       access_write [ACCESSES] = '{1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1};
  logic       access_data  [ACCESSES] = '{1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 1};

  logic       clk = 1'b0;
  logic [3:0] row;
  logic       write_en;
  logic       data_in;
  real        bounce_mv;

  always #(HALF) clk = ~clk;

  // HOST
  // The inputs of the first access are valid from the start, and every later access
  // changes them 0.2 ns after its e0.
  real first_e0 = -1.0;
  bit  done = 1'b0;

  initial begin
    bounce_mv = 100.0;
    row       = access_row[0];
    write_en  = access_write[0];
    data_in   = access_data[0];

    #(BASE + HALF) @(posedge clk) first_e0 = $realtime;
    for (int access = 1; access < ACCESSES; access++) begin
      repeat (4) @(posedge clk);
      #0.2;
      row      = access_row[access];
      write_en = access_write[access];
      data_in  = access_data[access];
    end
    repeat (5) @(posedge clk);
    done = 1'b1;
  end

  // TRIALS
  int unknowns [TRIALS];
  int failures [TRIALS];

  for (genvar trial = 0; trial < TRIALS; trial++) begin : trial_of
    logic        rst_n = 1'b1;
    logic        sa_q;
    logic        pre_n;
    logic        az;
    logic        az_n;
    logic [15:0] wl;
    logic        wen;
    logic        din;
    logic        din_n;
    logic        sae;
    logic        data_out;

    `SEQUENCER dut (.*);

    column cells (.*);

    // Asserted in the first low phase, released at the trial's offset
    initial begin
      #0.1 rst_n = 1'b0;
      #(BASE + release_ps[trial] / 1000.0 - 0.1) rst_n = 1'b1;
    end

    // UNKNOWN COUNT
    // Every output bit is sampled SETTLE after each clock edge from the first e0 on.
    initial begin
      logic [23:0] outputs;

      unknowns[trial] = 0;
      wait (first_e0 >= 0.0);
      while (!done) begin
        #(SETTLE);
        outputs = {pre_n, az, az_n, wl, wen, din, din_n, sae, data_out};
        for (int bit_index = 0; bit_index < 24; bit_index++)
          if ($isunknown(outputs[bit_index]))
            unknowns[trial]++;
        @(clk);
      end
    end

    // GUARDS
    // The test can see a bad load only where sa_q is unknown: at the first e0, and at
    // the e0 after each write. Reads must still return the stored bit.
    initial begin
      logic stored [16];

      failures[trial] = 0;
      wait (first_e0 >= 0.0);
      if (sa_q !== 1'bx) begin
        failures[trial]++;
        $display("FAIL release %0d ps: sa_q is %b before the first sense", release_ps[trial], sa_q);
      end
      for (int access = 0; access < ACCESSES; access++) begin
        repeat (4) @(posedge clk);
        #(SETTLE);
        if (access_write[access]) begin
          stored[access_row[access]] = access_data[access];
          if (sa_q !== 1'bx) begin
            failures[trial]++;
            $display("FAIL release %0d ps: sa_q is %b after the write of access %0d",
                     release_ps[trial], sa_q, access);
          end
        end else if (data_out !== stored[access_row[access]]) begin
          failures[trial]++;
          $display("FAIL release %0d ps: read of row %0d in access %0d gave %b, the row holds %b",
                   release_ps[trial], access_row[access], access, data_out, stored[access_row[access]]);
        end
      end
    end
  end

  // REPORT
  initial begin
    int total_unknowns;
    int total_failures;

    wait (done);
    #(SETTLE);
    total_unknowns = 0;
    total_failures = 0;
    for (int trial = 0; trial < TRIALS; trial++) begin
      $display("release %0d ps after a rising edge: %0d unknown output samples", release_ps[trial],
               unknowns[trial]);
      total_unknowns += unknowns[trial];
      total_failures += failures[trial];
    end
    $display("unknowns = %0d", total_unknowns);
    $display("failures = %0d", total_failures);
    $finish;
  end

endmodule
