`timescale 1s / 1fs

// Ripple-reduction loop: sense capacitor (plus c_fast in fast mode), CH3 and the ripple OTA on c_int2
module ripple_loop_model
  import readout_model_pkg::*;
(
    input  logic tick,
    input  logic chp,
    input  logic chn,
    input  logic fast,
    input  logic rst,
    input  real  segment[SegSize],
    output real  rip
);

  real sensed = 0.0;
  real last_time = 0.0;
  real sign = -1.0;
  real last_sign = -1.0;
  logic fast_held = 1'b0;
  logic rst_held = 1'b1;

  initial rip = 0.0;

  // The loop's output reaches the aux pair through the DAC as a value held between updates.
  // tick (both clock edges, 1 us apart) bounds that hold. Its half-microsecond delay turns the
  // loop's 30 kHz term by about 6 deg, which changes the loop's phase lead on the signal by
  // under 1 % (0.02 mdeg at tt).
  always @(tick or chp or chn or fast or rst) begin
    automatic real now = $realtime;
    automatic real output_now = integrator_output(segment, now);
    automatic real sense = c_sense + (fast_held ? c_fast : 0.0);
    automatic real hold = c_int2 * (1.0 + 1.0 / rip_gain);
    automatic real next_sign = chopper_sign(chp, chn, last_sign);
    automatic real summing;

    // sense current and summing-node leakage over the interval
    if (!rst_held)
      rip = clip(rip + (sign * sense * (output_now - sensed) + sum_leak * (now - last_time)) / hold, rip_swing);

    // A change of path swaps the sense plates between the summing nodes, which sit
    // rip_offset + rip / rip_gain apart, and CH3 adds its own charge.
    if (chp != chn && next_sign != last_sign) begin
      summing = rip_offset + rip / rip_gain;
      if (!rst_held) rip = clip(rip + (ch3_charge - 2.0 * sense * summing) / hold, rip_swing);
      last_sign = next_sign;
    end

    if (rst) rip = 0.0;
    sign = next_sign;
    sensed = output_now;
    last_time = now;
    fast_held = fast;
    rst_held = rst;
  end

endmodule
