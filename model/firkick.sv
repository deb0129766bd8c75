// Firkick real-number model
`timescale 1s / 1ps

module firkick (
  input  real  vin,
  input  logic clk,
  output real  out,
  output logic ready
);

  // application
  real r_gen = 1e3;
  real c_out = 50e-12;
  real r_load = 1.0 / 0.0;

  // fitted at each corner, written by the testbench before the first edge
  real c_pump, beta1, beta2, swing_ratio, t_window;
  real vd_in, tau_in, vd_odd, tau_odd, v_slope_odd, vd_out, tau_out, vg_out, vg_out_slope;
  real q_back0, q_back1, g_leak1, g_leak2;
  real i_leak_out, v_leak_slope;
  real c_plate, c_driver, c_booster;
  real v_ready_rise, v_ready_fall;

  // pump nodes with their plates low, discharged
  real p1a = 0.0, p2a = 0.0, p1b = 0.0, p2b = 0.0;
  initial begin
    out = 0.0;
    ready = 1'b0;
  end

  // stage constants
  real c1, c2, a1, a2;

  // supply, with i_in of the phase that ended last
  real vin_terminal = 0.0;
  real i_in = 0.0;
  real q_refill, q_plates;

  // phase bookkeeping
  logic running = 1'b0;
  realtime t_edge = 0.0;
  longint steps = 0;
  event stepped;

  // power averages since the last restart
  real energy_in = 0.0, energy_out = 0.0;
  realtime t_average_start = 0.0;
  real p_in_average = 0.0, p_out_average = 0.0;

  function automatic real positive(input real x);
    return x > 0.0 ? x : 0.0;
  endfunction

  // Difference left across the odd switch after it conducts for a time from a start
  // difference: its resistor above the knee at vd_odd + v_slope_odd, and below it a current
  // that falls by e for every v_slope_odd and is zero at no difference.
  function automatic real odd_difference(input real start, input real elapsed);
    real linear, knee, to_knee, entry, floor, u;
    linear = vd_odd + (start - vd_odd) * $exp(-elapsed / tau_odd);
    knee = vd_odd + v_slope_odd;
    if (v_slope_odd <= 0.0 || knee <= 0.0)
      return (start > vd_odd && start > 0.0) ? linear : start;
    if (start <= 0.0)
      return start;
    to_knee = 0.0;
    if (start > knee) begin
      to_knee = tau_odd * $ln((start - vd_odd) / v_slope_odd);
      if (elapsed < to_knee)
        return linear;
    end

    // Below the knee u = exp((knee - difference) / v_slope_odd) relaxes towards 1 / floor.
    floor = $exp(-knee / v_slope_odd);
    entry = $exp((knee - (start < knee ? start : knee)) / v_slope_odd);
    u = 1.0 / floor + (entry - 1.0 / floor) * $exp(-floor * (elapsed - to_knee) / (tau_odd * (1.0 - floor)));
    return knee - v_slope_odd * $ln(u);
  endfunction

  // Restart at the last edge, so the averages always cover whole phases.
  task restart_averages();
    energy_in = 0.0;
    energy_out = 0.0;
    t_average_start = t_edge;
    p_in_average = 0.0;
    p_out_average = 0.0;
  endtask

  // One phase of length T. Branch X moves charge from its stage 1 (odd_from) to its
  // stage 2 (odd_to) while branch Y refills its stage 1 (refilled) and empties its
  // stage 2 (emptied) into OUT. The plates of odd_from and emptied are the ones that rise.
  task automatic step_phase(inout real odd_from, inout real odd_to,
                            inout real refilled, inout real emptied, input real T);
    real s, q, dv1, dv2, refilled_start, out_loaded, decay, drive;
    real odd_from_start, emptied_start;

    c1 = c_pump * (1.0 + beta1);
    c2 = c_pump * (1.0 + beta2);
    a1 = 1.0 / (1.0 + beta1);
    a2 = 1.0 / (1.0 + beta2);
    odd_from_start = odd_from;
    emptied_start = emptied;

    s = swing_ratio * vin_terminal;

    // refill
    refilled_start = refilled;
    refilled = (vin_terminal - vd_in) + (refilled - (vin_terminal - vd_in)) * $exp(-t_window / tau_in);
    q_refill = c1 * (refilled - refilled_start);

    // odd
    q = (odd_from + a1 * s - odd_to) - odd_difference(odd_from + a1 * s - odd_to, t_window);
    q = q * c1 * c2 / (c1 + c2);
    odd_from = odd_from - q / c1;
    odd_to = odd_to + q / c2;

    // output
    // The switch's gate is odd_to, so the transfer also stops once the emptied node is
    // within vg_out + vg_out_slope out of it, which is what holds the output back at low OUT.
    q = positive(emptied + a2 * s - out - vd_out) * c2 * c_out / (c2 + c_out);
    drive = vg_out + vg_out_slope * out;
    if (c2 * (emptied + a2 * s - odd_to - drive) < q)
      q = positive(c2 * (emptied + a2 * s - odd_to - drive));
    q = q * (1.0 - $exp(-t_window / tau_out));
    emptied = emptied - q / c2;
    out = out + q / c_out;

    // back
    out = out - positive(q_back0 + q_back1 * out) / c_out;

    // leakage
    odd_from = odd_from - g_leak1 * odd_from * T / c1;
    refilled = refilled - g_leak1 * refilled * T / c1;
    odd_to = odd_to - g_leak2 * odd_to * T / c2;
    emptied = emptied - g_leak2 * emptied * T / c2;

    // load
    out_loaded = out;
    decay = $exp(-T / (r_load * c_out));
    out = out_loaded * decay - i_leak_out * $exp((out_loaded - 0.7) / v_leak_slope) * T / c_out;

    // plates
    dv1 = (odd_from + a1 * s) - odd_from_start;
    dv2 = (emptied + a2 * s) - emptied_start;
    q_plates = c_pump * (s - dv1) + c_pump * (s - dv2) + c_plate * s;

    // supply
    i_in = (q_refill + q_plates + (c_driver + c_booster) * vin_terminal / 2.0) / T;

    // Count the load's energy over the phase, not out^2 T / r_load at one instant, because the
    // droop over a phase is large at the lightest loads of the sweep.
    energy_in = energy_in + vin_terminal * i_in * T;
    energy_out = energy_out + 0.5 * c_out * out_loaded * out_loaded * (1.0 - decay * decay);
  endtask

  always @(clk) begin
    if (clk === 1'b0 || clk === 1'b1) begin
      if (running) begin
        // a rising CLK ends phase 2 (CLK low), a falling one phase 1
        if (clk)
          step_phase(p1b, p2b, p1a, p2a, $realtime - t_edge);
        else
          step_phase(p1a, p2a, p1b, p2b, $realtime - t_edge);

        // ready detector
        if (out > v_ready_rise)
          ready = 1'b1;
        else if (out < v_ready_fall)
          ready = 1'b0;

        steps = steps + 1;
      end

      // The first edge only starts phase 1, because the plates do not move before it.
      if (clk || running) begin
        running = 1'b1;
        t_edge = $realtime;
        if (t_edge > t_average_start) begin
          p_in_average = energy_in / (t_edge - t_average_start);
          p_out_average = energy_out / (t_edge - t_average_start);
        end
        vin_terminal = vin - r_gen * i_in;
        -> stepped;
      end
    end
  end

endmodule
