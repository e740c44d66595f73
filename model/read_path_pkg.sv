// Equations and parameters of the real-number read-path model.
package read_path_pkg;

  // PARAMETERS
  // Filled by load_parameters from a file of "name value" lines. Every name
  // below must be present, and each decision line adds one row to the table
  // of its decision (1 or 0). The measured preamplifier output of a decision
  // line is read and left aside, because gain_at_sense already carries it.
  real wordline_to_sense_ns;      // wordline at 50% to sense enable at 50%
  real wordline_width_ns;         // read wordline high, 50% to 50%
  real sense_width_ns;            // sense enable high, 50% to 50%
  real discharge_mv_per_ns;       // bitline split rate while the wordline is high
  real gain_at_sense;             // bitline to preamplifier output at sense enable, small signal
  real offset_mean_mv;            // threshold split with no mismatch
  real offset_sigma_mv;
  real bounce_sensitivity_mean;   // threshold shift per millivolt of rail step
  real bounce_sensitivity_sigma;

  localparam int MAX_ROWS = 32;
  int  table_rows [2];
  real table_input_mv [2][MAX_ROWS];   // bitline input beyond the threshold, rising
  real table_strongarm_ns [2][MAX_ROWS];  // sense enable to the StrongARM output at 50%
  real table_latch_ns [2][MAX_ROWS];   // StrongARM output to the SR latch output at 50%

  // Decision time reported for an input of exactly zero
  localparam real NEVER_NS = 1.0e6;

  // RANDOM DRAWS
  // A xorshift generator, so a draw repeats from its seed in any simulator.
  longint unsigned random_state = 64'd88172645463325252;

  function automatic void seed_draws(input longint unsigned seed);
    random_state = 64'd88172645463325252 ^ (seed * 64'd2685821657736338717);
    if (random_state == 0)
      random_state = 64'd88172645463325252;
    repeat (4) void'(next_uniform());
  endfunction

  function automatic real next_uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 7);
    random_state = random_state ^ (random_state << 17);
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, one normal value from two uniform ones
  function automatic real next_normal();
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(next_uniform()));
    angle = 6.283185307179586 * next_uniform();
    return radius * $cos(angle);
  endfunction

  // EQUATIONS
  // split = I_cell t / C_bl, with the rate I_cell / C_bl measured
  function automatic real bitline_split_mv(input real high_time_ns);
    return discharge_mv_per_ns * high_time_ns;
  endfunction

  function automatic real bounce_error_mv(input real sensitivity, input real bounce_mv);
    return sensitivity * bounce_mv;
  endfunction

  // The sense amplifier decides 1 when the split is above its threshold.
  function automatic real decision_input_mv(input real split_mv, input real offset_mv,
                                            input real bounce_mv, input real sensitivity);
    return split_mv - offset_mv - bounce_error_mv(sensitivity, bounce_mv);
  endfunction

  // Preamplifier output difference beyond the StrongARM's own threshold
  function automatic real preamp_output_mv(input real input_mv);
    return gain_at_sense * input_mv;
  endfunction

  // A regenerative latch resolves in a time linear in the log of its input, so
  // a delay column is interpolated in ln of the input beyond the threshold, and
  // extrapolated the same way below the first row. Above the last row it stays
  // at its last value.
  function automatic real delay_ns(input int value, input bit latch, input real input_mv);
    real magnitude;
    real low_ns;
    real high_ns;
    real result;
    int last;
    int row;
    magnitude = (input_mv < 0) ? -input_mv : input_mv;
    if (magnitude <= 0.0)
      return NEVER_NS;
    last = table_rows[value] - 1;
    if (magnitude >= table_input_mv[value][last])
      return latch ? table_latch_ns[value][last] : table_strongarm_ns[value][last];
    row = 1;
    while (row < last && magnitude > table_input_mv[value][row])
      row++;
    low_ns = latch ? table_latch_ns[value][row-1] : table_strongarm_ns[value][row-1];
    high_ns = latch ? table_latch_ns[value][row] : table_strongarm_ns[value][row];
    result = low_ns + (high_ns - low_ns) * ($ln(magnitude) - $ln(table_input_mv[value][row-1]))
             / ($ln(table_input_mv[value][row]) - $ln(table_input_mv[value][row-1]));
    if (result > NEVER_NS)
      return NEVER_NS;
    if (result < 0.0)
      return 0.0;
    return result;
  endfunction

  function automatic real strongarm_time_ns(input real input_mv);
    return delay_ns(input_mv > 0 ? 1 : 0, 1'b0, input_mv);
  endfunction

  function automatic real latch_time_ns(input real input_mv);
    return delay_ns(input_mv > 0 ? 1 : 0, 1'b1, input_mv);
  endfunction

  // Fastest path through both stages, taken by a sense with nothing to decide
  function automatic real fastest_decision_ns();
    real fastest;
    fastest = NEVER_NS;
    for (int value = 0; value < 2; value++)
      for (int row = 0; row < table_rows[value]; row++)
        if (table_strongarm_ns[value][row] + table_latch_ns[value][row] < fastest)
          fastest = table_strongarm_ns[value][row] + table_latch_ns[value][row];
    return fastest;
  endfunction

  // A read fails when its decision has the wrong sign or the StrongARM has not
  // decided when sense enable falls.
  function automatic bit read_fails(input real split_mv, input real offset_mv,
                                    input real bounce_mv, input real sensitivity);
    real input_mv;
    input_mv = decision_input_mv(split_mv, offset_mv, bounce_mv, sensitivity);
    if (input_mv == 0.0 || (input_mv > 0) != (split_mv > 0))
      return 1'b1;
    return strongarm_time_ns(input_mv) >= sense_width_ns;
  endfunction

  // PARAMETER FILE
  function automatic int load_parameters(input string file);
    int fd;
    int fields;
    int value;
    int row;
    int seen;
    string line;
    string name;
    real number;
    real input_mv;
    real preamp_mv;
    real strongarm_ns;
    real latch_ns;

    table_rows[0] = 0;
    table_rows[1] = 0;
    seen = 0;

    fd = $fopen(file, "r");
    if (fd == 0) begin
      $display("read_path: cannot open the parameter file '%s'", file);
      return 1;
    end

    while ($fgets(line, fd)) begin
      name = "";
      fields = $sscanf(line, "%s", name);
      if (fields < 1 || name.len() == 0 || name[0] == "#")
        continue;

      // DECISION ROWS
      if (name == "decision") begin
        fields = $sscanf(line, "%s %d %f %f %f %f", name, value, input_mv, preamp_mv,
                         strongarm_ns, latch_ns);
        if (fields != 6 || !(value == 0 || value == 1) || !(input_mv > 0)
            || !(strongarm_ns > 0) || !(latch_ns > 0)) begin
          $display("read_path: garbled decision line in %s: %s", file, line);
          $fclose(fd);
          return 1;
        end
        row = table_rows[value];
        if (row >= MAX_ROWS || row > 0 && !(input_mv > table_input_mv[value][row-1])) begin
          $display("read_path: decision %0d rows must rise in input, at most %0d, in %s: %s",
                   value, MAX_ROWS, file, line);
          $fclose(fd);
          return 1;
        end
        table_input_mv[value][row] = input_mv;
        table_strongarm_ns[value][row] = strongarm_ns;
        table_latch_ns[value][row] = latch_ns;
        table_rows[value] = row + 1;
        continue;
      end

      // SCALARS
      fields = $sscanf(line, "%s %f", name, number);
      if (fields != 2) begin
        $display("read_path: garbled line in %s: %s", file, line);
        $fclose(fd);
        return 1;
      end
      if (name == "wordline_to_sense_ns") begin
        wordline_to_sense_ns = number;
        seen |= 1;
      end else if (name == "sense_width_ns") begin
        sense_width_ns = number;
        seen |= 2;
      end else if (name == "discharge_mv_per_ns") begin
        discharge_mv_per_ns = number;
        seen |= 4;
      end else if (name == "gain_at_sense") begin
        gain_at_sense = number;
        seen |= 8;
      end else if (name == "offset_mean_mv") begin
        offset_mean_mv = number;
        seen |= 16;
      end else if (name == "offset_sigma_mv") begin
        offset_sigma_mv = number;
        seen |= 32;
      end else if (name == "bounce_sensitivity_mean") begin
        bounce_sensitivity_mean = number;
        seen |= 64;
      end else if (name == "bounce_sensitivity_sigma") begin
        bounce_sensitivity_sigma = number;
        seen |= 128;
      end else if (name == "wordline_width_ns") begin
        wordline_width_ns = number;
        seen |= 256;
      end else begin
        $display("read_path: unknown parameter %s in %s", name, file);
        $fclose(fd);
        return 1;
      end
    end
    $fclose(fd);

    // CHECKS
    if (seen != 511) begin
      $display("read_path: %s lacks a parameter (found mask %0d of 511)", file, seen);
      return 1;
    end
    if (table_rows[0] < 2 || table_rows[1] < 2) begin
      $display("read_path: %s needs at least two decision lines for each value", file);
      return 1;
    end
    if (!(wordline_to_sense_ns > 0) || !(wordline_width_ns > 0) || !(sense_width_ns > 0)
        || !(discharge_mv_per_ns > 0)
        || !(offset_sigma_mv >= 0) || !(bounce_sensitivity_sigma >= 0)) begin
      $display("read_path: %s holds a timing, rate or sigma that is not positive", file);
      return 1;
    end
    return 0;
  endfunction

endpackage
