// Read failures of the read-path model over many sense amplifiers, each a new mismatch draw.
`timescale 1ns / 1fs

module failrate;
  import read_path_pkg::*;

  string file;
  string split_list;
  longint unsigned seed;
  int draws;
  real bounce_mv;
  real split_mv [$];
  int failures [$];
  int failures_one [$];
  int failures_zero [$];

  initial begin
    real offset_mv;
    real sensitivity;
    real value;
    int position;
    int used;
    bit failed_one;
    bit failed_zero;

    if (!$value$plusargs("read_path=%s", file))
      $fatal(1, "failrate: no parameter file, give +read_path=FILE");
    if (load_parameters(file) != 0)
      $fatal(1, "failrate: the parameter file %s could not be read", file);
    if (!$value$plusargs("read_path_seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("draws=%d", draws) || draws < 1)
      $fatal(1, "failrate: give the number of draws as +draws=N");
    if (!$value$plusargs("bounce_mv=%f", bounce_mv))
      $fatal(1, "failrate: give the bounce as +bounce_mv=X");
    if (!$value$plusargs("splits_mv=%s", split_list))
      $fatal(1, "failrate: give the splits as +splits_mv=A,B,...");

    // SPLITS
    position = 0;
    while (position < split_list.len()) begin
      used = $sscanf(split_list.substr(position, split_list.len() - 1), "%f", value);
      if (used != 1 || !(value > 0))
        $fatal(1, "failrate: garbled split list '%s'", split_list);
      split_mv.push_back(value);
      failures.push_back(0);
      failures_one.push_back(0);
      failures_zero.push_back(0);
      while (position < split_list.len() && split_list[position] != ",")
        position++;
      position++;
    end

    // DRAWS
    // Every split is read by the same sense amplifiers, in both polarities, and
    // a sense amplifier fails at a split if either read fails.
    seed_draws(seed);
    for (int draw = 0; draw < draws; draw++) begin
      offset_mv = offset_mean_mv + offset_sigma_mv * next_normal();
      sensitivity = bounce_sensitivity_mean + bounce_sensitivity_sigma * next_normal();
      foreach (split_mv[i]) begin
        failed_one = read_fails(split_mv[i], offset_mv, bounce_mv, sensitivity);
        failed_zero = read_fails(-split_mv[i], offset_mv, bounce_mv, sensitivity);
        failures_one[i] += failed_one;
        failures_zero[i] += failed_zero;
        failures[i] += failed_one | failed_zero;
      end
    end

    $display("draws = %0d", draws);
    $display("seed = %0d", seed);
    $display("bounce_mv = %.3f", bounce_mv);
    foreach (split_mv[i]) begin
      $display("split_mv = %.4f", split_mv[i]);
      $display("failures = %0d", failures[i]);
      $display("failures_one = %0d", failures_one[i]);
      $display("failures_zero = %0d", failures_zero[i]);
    end
    $finish;
  end

endmodule
