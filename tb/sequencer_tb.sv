// Self-checking testbench of the sequencer on the behavioural column.
`timescale 1ns / 1ps

// The RTL, or the synthesised netlist with -DSEQUENCER=sequencer_gates
`ifndef SEQUENCER
`define SEQUENCER sequencer
`endif

module sequencer_tb;

  localparam real HALF      = 1.25;  // ns, 400 MHz clock
  localparam real ACCESS    = 10.0;
  localparam real SETTLE    = 0.25;  // edge to settled phase line, the kit latch's unit delay included
  localparam real STEP      = 0.025;
  localparam int  ROWS      = 16;
  localparam int  RANDOM    = 320;
  localparam int  ACCESSES  = 4 * ROWS + RANDOM;
  localparam int  SIGNALS   = 9;

  // STIMULUS AND DEVICE
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  row;
  logic        write_en;
  logic        data_in;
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
  real         bounce_mv;

  always #(HALF) clk = ~clk;

  `SEQUENCER dut (.*);

  column cells (.*);

  // ACCESS LIST
  // The checkerboard and its inverse over every row, then random rows and data.
  logic [3:0] access_row   [ACCESSES];
  logic       access_write [ACCESSES];
  logic       access_data  [ACCESSES];
  logic       read_value   [ACCESSES];  // stored bit that a read must return
  logic       held_out     [ACCESSES];  // data_out from e0 of the access on

  int seed = 1;

  initial begin
    logic model [ROWS];
    int   index;

    void'($value$plusargs("seed=%d", seed));
    index = 0;
    for (int pass = 0; pass < 2; pass++) begin
      for (int line = 0; line < ROWS; line++) begin
        access_row[index]   = line;
        access_write[index] = 1'b1;
        access_data[index]  = line[0] ^ pass[0];
        index++;
      end
      for (int line = 0; line < ROWS; line++) begin
        access_row[index]   = line;
        access_write[index] = 1'b0;
        access_data[index]  = $random(seed);
        index++;
      end
    end
    for (; index < ACCESSES; index++) begin
      access_row[index]   = $random(seed);
      access_write[index] = $random(seed);
      access_data[index]  = $random(seed);
    end

    for (int line = 0; line < ROWS; line++)
      model[line] = 1'bx;
    for (int access = 0; access < ACCESSES; access++) begin
      if (access == 0)
        held_out[access] = 1'b0;
      else
        held_out[access] = access_write[access - 1] ? held_out[access - 1] : read_value[access - 1];
      read_value[access] = model[access_row[access]];
      if (access_write[access])
        model[access_row[access]] = access_data[access];
    end
  end

  // HOST
  // The inputs of an access change once, 0.2 ns after its e0 in the checkerboard and
  // at a random time from 0.1 ns to 2.2 ns after it later on, and hold until the next
  // access changes them. The first access's inputs are valid from the start.
  real first_e0 = -1.0;

  initial begin
    real launch;

    bounce_mv = 100.0;
    row       = access_row[0];
    write_en  = access_write[0];
    data_in   = access_data[0];
    #0.1 rst_n = 1'b0;
    #(14 * HALF + 0.6) rst_n = 1'b1;

    @(posedge clk) first_e0 = $realtime;
    for (int access = 1; access < ACCESSES; access++) begin
      repeat (4) @(posedge clk);
      launch = (access < 4 * ROWS) ? 0.2 : 0.1 + 0.001 * ($unsigned($random(seed)) % 2100);
      #(launch);
      row      = access_row[access];
      write_en = access_write[access];
      data_in  = access_data[access];
    end

    repeat (6) @(posedge clk);
    #(SETTLE);
    report();
    $finish;
  end

  // FAILURES
  // A line fails once an access at most. Index 0 stands for the time before the
  // first access.
  int failures = 0;
  int reads = 0;
  int writes = 0;
  bit failed [ACCESSES + 1][SIGNALS];

  function automatic string name_of(int signal);
    case (signal)
      0: return "pre_n";
      1: return "az";
      2: return "az_n";
      3: return "wl";
      4: return "wen";
      5: return "din";
      6: return "din_n";
      7: return "sae";
      default: return "data_out";
    endcase
  endfunction

  task automatic fail(string text);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, text);
  endtask

  task report;
    $display("accesses %0d, reads %0d, writes %0d", ACCESSES, reads, writes);
    $display("failures = %0d", failures);
  endtask

  // EXPECTED PHASES
  // Slot s of an access runs from edge e(s) to e(s+1). Access -1 stands for the time
  // in reset and before the first e0.
  typedef struct packed {
    logic        pre_n;
    logic        az;
    logic        az_n;
    logic [15:0] wl;
    logic        wen;
    logic        din;
    logic        din_n;
    logic        sae;
    logic        data_out;
  } phases_t;

  function automatic phases_t expected(int access, int slot, bit old_data);
    phases_t phases;
    logic    write;
    logic    data;

    if (access < 0) begin
      data   = access_data[0];
      phases = {1'b0, 1'b1, 1'b0, 16'b0, 1'b0, data, ~data, 1'b0, 1'b0};
      return phases;
    end

    write = access_write[access];
    data  = (old_data && access > 0) ? access_data[access - 1] : access_data[access];
    phases.pre_n    = slot == 3 || slot == 4;
    phases.az       = write || !(slot == 3 || slot == 4);
    phases.az_n     = ~phases.az;
    phases.wl       = (slot == 3 || (write && slot == 4)) ? 16'b1 << access_row[access] : 16'b0;
    phases.wen      = write && (slot == 3 || slot == 4);
    phases.din      = data;
    phases.din_n    = ~data;
    phases.sae      = slot == 4;
    phases.data_out = held_out[access];
    return phases;
  endfunction

  function automatic bit [SIGNALS-1:0] differs(phases_t actual, phases_t wanted);
    return {actual.data_out !== wanted.data_out, actual.sae !== wanted.sae,
            actual.din_n !== wanted.din_n, actual.din !== wanted.din, actual.wen !== wanted.wen,
            actual.wl !== wanted.wl, actual.az_n !== wanted.az_n, actual.az !== wanted.az,
            actual.pre_n !== wanted.pre_n};
  endfunction

  // PHASE CHECK
  // Every output is sampled on a 25 ps grid against the access timing table. Within
  // SETTLE after an edge, a line may still show the slot before. In slots 0 and 1 the
  // input latches are open, so din may show the previous access's data.
  phases_t actual;

  assign actual = {pre_n, az, az_n, wl, wen, din, din_n, sae, data_out};

  initial begin
    real               now;
    int                access;
    int                slot;
    int                previous_access;
    int                previous_slot;
    bit [SIGNALS-1:0]  mismatch;
    bit                settling;

    #(0.1 + SETTLE);
    forever begin
      now = $realtime;
      if (first_e0 < 0.0 || now < first_e0) begin
        access   = -1;
        slot     = 0;
        settling = 1'b0;
      end else begin
        access = $floor((now - first_e0) / ACCESS + 1e-9);
        slot   = $floor((now - first_e0 - access * ACCESS) / HALF + 1e-9);
        settling = now - first_e0 - access * ACCESS - slot * HALF < SETTLE;
      end
      if (access >= ACCESSES)
        break;

      mismatch = differs(actual, expected(access, slot, 1'b0));
      if (access >= 0 && slot <= 1)
        mismatch &= differs(actual, expected(access, slot, 1'b1));
      if (settling && access >= 0) begin
        previous_access = slot == 0 ? access - 1 : access;
        previous_slot   = slot == 0 ? 7 : slot - 1;
        mismatch &= differs(actual, expected(previous_access, previous_slot, 1'b1));
        mismatch &= differs(actual, expected(previous_access, previous_slot, 1'b0));
      end

      for (int signal = 0; signal < SIGNALS; signal++)
        if (mismatch[signal] && !failed[access + 1][signal]) begin
          failed[access + 1][signal] = 1'b1;
          fail($sformatf("access %0d slot %0d: %s is %s, the table gives %s", access, slot, name_of(signal),
                         shown(actual, signal), shown(expected(access, slot, 1'b0), signal)));
        end

      #(STEP);
    end
  end

  function automatic string shown(phases_t phases, int signal);
    case (signal)
      0: return $sformatf("%b", phases.pre_n);
      1: return $sformatf("%b", phases.az);
      2: return $sformatf("%b", phases.az_n);
      3: return $sformatf("%b", phases.wl);
      4: return $sformatf("%b", phases.wen);
      5: return $sformatf("%b", phases.din);
      6: return $sformatf("%b", phases.din_n);
      7: return $sformatf("%b", phases.sae);
      default: return $sformatf("%b", phases.data_out);
    endcase
  endfunction

  // READ DATA
  // data_out is loaded at the e0 after a read and must hold the bit stored in the row.
  initial begin
    wait (first_e0 >= 0.0);
    #(SETTLE);
    for (int access = 0; access < ACCESSES; access++) begin
      #(ACCESS);
      if (access_write[access]) begin
        writes++;
      end else begin
        reads++;
        if (data_out !== read_value[access])
          fail($sformatf("read of row %0d in access %0d gave %b, the row holds %b",
                         access_row[access], access, data_out, read_value[access]));
      end
    end
  end

  // EDGE ORDER
  // The zero-delay kit models switch the precharge and the wordline in the same time
  // step, so the order is checked as not later, 1 ps after each change.
  real precharge_off = -1.0;
  bit  wordline_open = 1'b0;
  bit  armed = 1'b0;

  initial #(0.1 + SETTLE) armed = 1'b1;

  always @(posedge pre_n) precharge_off = $realtime;

  always @(wl) begin
    real changed;

    changed = $realtime;
    #0.001;
    if (armed) begin
      if ($isunknown(wl))
        fail($sformatf("wordlines unknown: %b", wl));
      else if ($countones(wl) > 1)
        fail($sformatf("two wordlines high: %b", wl));
      else if (wl != 16'b0 && !wordline_open && (pre_n !== 1'b1 || precharge_off > changed))
        fail("wordline rose before the precharge was off");
    end
    wordline_open = wl != 16'b0;
  end

  always @(negedge pre_n) begin
    #0.001;
    if (armed && wl != 16'b0)
      fail("precharge turned on under an open wordline");
  end

endmodule
