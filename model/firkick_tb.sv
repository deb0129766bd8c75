// Firkick model testbench
`timescale 1s / 1ps

module firkick_tb;

  localparam real PERIOD = 10e-6;
  localparam real FIRST_EDGE = 5e-6;
  localparam real RAMP = 10e-6;
  localparam int RAMP_STEPS = 100;
  localparam real LEVEL = 0.55;

  // settling by count: blocks of SETTLE_BLOCK periods until OUT moves less than SETTLE_CHANGE
  localparam int SETTLE_BLOCK = 50;
  localparam int SETTLE_BLOCKS_MAX = 2000;
  localparam real SETTLE_CHANGE = 10e-6;
  localparam int AVERAGE_PERIODS = 100;

  real vgen_now = 0.0;
  logic clk = 1'b0;
  real out;
  logic ready;

  firkick dut (.vin(vgen_now), .clk(clk), .out(out), .ready(ready));

  string params_path, mode, trace_path;
  real vgen = 0.30;
  real t_stop = 1e-3;
  real value;
  int trace_file = 0;

  // parameter file
  string names[$];
  real values[$];
  bit used[$];

  // Compare by code, because Icarus reads "\r" as a plain r.
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first]))
      first++;
    while (last >= first && is_space(text[last]))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_name(input string text);
    if (text.len() == 0 || (text[0] >= "0" && text[0] <= "9"))
      return 0;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "a" && text[i] <= "z") || (text[i] >= "A" && text[i] <= "Z")
            || (text[i] >= "0" && text[i] <= "9") || text[i] == "_"))
        return 0;
    return 1;
  endfunction

  task automatic read_params(input string path);
    int file, line_number, cut, count;
    string line, name, number, rest;
    real parsed;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // drop the comment
      cut = -1;
      for (int i = 0; i < line.len() && cut < 0; i++)
        if (line[i] == "#")
          cut = i;
      if (cut == 0)
        line = "";
      else if (cut > 0)
        line = line.substr(0, cut - 1);
      line = trim(line);
      if (line.len() == 0)
        continue;

      // split name = value
      cut = -1;
      for (int i = 0; i < line.len() && cut < 0; i++)
        if (line[i] == "=")
          cut = i;
      if (cut <= 0 || cut == line.len() - 1)
        $fatal(1, "model: %s:%0d is not a name = value line: %s", path, line_number, line);
      name = trim(line.substr(0, cut - 1));
      number = trim(line.substr(cut + 1, line.len() - 1));
      count = $sscanf(number, "%f%s", parsed, rest);
      if (!is_name(name) || count != 1)
        $fatal(1, "model: %s:%0d is not a name = value line: %s", path, line_number, line);
      foreach (names[i])
        if (names[i] == name)
          $fatal(1, "model: %s:%0d sets %s a second time", path, line_number, name);
      names.push_back(name);
      values.push_back(parsed);
      used.push_back(1'b0);
    end
    $fclose(file);
  endtask

  function automatic real lookup(input string name);
    foreach (names[i])
      if (names[i] == name) begin
        used[i] = 1'b1;
        return values[i];
      end
    $fatal(1, "model: parameter %s is missing from %s", name, params_path);
    return 0.0;
  endfunction

  task automatic load_params();
    dut.c_pump = lookup("c_pump");
    dut.beta1 = lookup("beta1");
    dut.beta2 = lookup("beta2");
    dut.swing_ratio = lookup("swing_ratio");
    dut.t_window = lookup("t_window");
    dut.vd_in = lookup("vd_in");
    dut.tau_in = lookup("tau_in");
    dut.vd_odd = lookup("vd_odd");
    dut.tau_odd = lookup("tau_odd");
    dut.v_slope_odd = lookup("v_slope_odd");
    dut.vd_out = lookup("vd_out");
    dut.tau_out = lookup("tau_out");
    dut.vg_out = lookup("vg_out");
    dut.vg_out_slope = lookup("vg_out_slope");
    dut.q_back0 = lookup("q_back0");
    dut.q_back1 = lookup("q_back1");
    dut.g_leak1 = lookup("g_leak1");
    dut.g_leak2 = lookup("g_leak2");
    dut.i_leak_out = lookup("i_leak_out");
    dut.v_leak_slope = lookup("v_leak_slope");
    dut.c_plate = lookup("c_plate");
    dut.c_driver = lookup("c_driver");
    dut.c_booster = lookup("c_booster");
    dut.v_ready_rise = lookup("v_ready_rise");
    dut.v_ready_fall = lookup("v_ready_fall");
    foreach (names[i])
      if (!used[i])
        $fatal(1, "model: %s sets %s, which the model does not have", params_path, names[i]);
  endtask

  // generator ramp
  // Step the ramp halfway between the 0.1 us grid points, so that no step meets a CLK edge.
  initial begin
    #(RAMP / RAMP_STEPS / 2.0);
    for (int k = 1; k <= RAMP_STEPS; k++) begin
      vgen_now = vgen * k / RAMP_STEPS;
      if (k < RAMP_STEPS)
        #(RAMP / RAMP_STEPS);
    end
  end

  // clock
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // trace of every step
  always @(dut.stepped)
    if (trace_file != 0)
      $fdisplay(trace_file, "%.9e %.6e %.6e %0d", $realtime, dut.vin_terminal, out, ready);

  // first pass through LEVEL, linear between the two edges around it
  real t_level = -1.0;
  real out_before = 0.0;
  realtime t_before = 0.0;
  always @(dut.stepped) begin
    if (t_level < 0.0 && out_before < LEVEL && out >= LEVEL)
      t_level = t_before + ($realtime - t_before) * (LEVEL - out_before) / (out - out_before);
    out_before = out;
    t_before = $realtime;
  end

  task automatic run_startup();
    // Sample 1 ns after t_stop, so that a phase ending exactly at t_stop is counted.
    #(t_stop + 1e-9);
    $display("vin_terminal = %.6g", dut.vin_terminal);
    $display("vout_1ms = %.6g", out);
    if (t_level < 0.0) begin
      $display("model: OUT stays below %.2f V up to %g s", LEVEL, t_stop);
      $display("time_to_055v = inf");
    end else
      $display("time_to_055v = %.6g", t_level * 1e3);
    $display("ready_1ms = %0d", ready);
  endtask

  task automatic run_efficiency();
    real previous, change;
    int blocks;

    // settle
    previous = out;
    blocks = 0;
    do begin
      repeat (2 * SETTLE_BLOCK) @(dut.stepped);
      change = out - previous;
      previous = out;
      blocks++;
      if (blocks >= SETTLE_BLOCKS_MAX)
        $fatal(1, "model: OUT still moves %g V over %0d periods after %0d periods", change,
               SETTLE_BLOCK, blocks * SETTLE_BLOCK);
    end while (blocks < 2 || change > SETTLE_CHANGE || change < -SETTLE_CHANGE);
    $display("model: settled after %0d periods", blocks * SETTLE_BLOCK);

    // average
    dut.restart_averages();
    repeat (2 * AVERAGE_PERIODS) @(dut.stepped);
    $display("settled_periods = %0d", blocks * SETTLE_BLOCK);
    $display("vin_terminal = %.6g", dut.vin_terminal);
    $display("vout = %.6g", out);
    $display("p_in = %.6e", dut.p_in_average);
    $display("p_out = %.6e", dut.p_out_average);
    $display("pce = %.6g", dut.p_in_average > 0.0 ? 100.0 * dut.p_out_average / dut.p_in_average : 0.0);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "model: no parameter file, give +params=FILE");
    if (!$value$plusargs("mode=%s", mode))
      mode = "startup";
    if ($value$plusargs("vgen=%f", value))
      vgen = value;
    if ($value$plusargs("t_stop=%f", value))
      t_stop = value;
    if ($value$plusargs("r_load=%f", value)) begin
      if (value <= 0.0)
        $fatal(1, "model: r_load must be positive, not %g", value);
      dut.r_load = value;
    end
    if ($value$plusargs("r_gen=%f", value))
      dut.r_gen = value;
    if ($value$plusargs("c_out=%f", value))
      dut.c_out = value;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "model: cannot write trace %s", trace_path);
    end

    read_params(params_path);
    load_params();
    $display("model: %s, vgen %.3f V, r_load %g Ohm, mode %s", params_path, vgen, dut.r_load, mode);

    if (mode == "startup")
      run_startup();
    else if (mode == "efficiency")
      run_efficiency();
    else
      $fatal(1, "model: unknown mode %s, give startup or efficiency", mode);

    if (trace_file != 0)
      $fclose(trace_file);
    $finish(0);
  end

endmodule
