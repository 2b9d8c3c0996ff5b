`timescale 1s / 1fs

// Main and aux pairs: differential current into the virtual grounds, before CH1
module transconductor_model
  import readout_model_pkg::*;
(
    input  logic tick,
    input  real  emf_dc,
    input  real  emf_re,
    input  real  emf_im,
    input  real  aux,
    output real  i_dc,
    output real  i_re,
    output real  i_im
);

  real noise = 0.0;

  // signal path
  // The 10 kOhm arms and the pin capacitance make the source pole, and gm_lag is the rest of
  // the lag to the integrator input current, both applied to the phasor at f_drive.
  always_comb begin
    automatic real w = omega();
    automatic real pole_re = 1.0;
    automatic real pole_im = w * r_source * cin;
    automatic real pole_scale = 1.0 / (pole_re * pole_re + pole_im * pole_im);
    automatic real gain_re = ($cos(w * gm_lag) * pole_re - $sin(w * gm_lag) * pole_im) * pole_scale;
    automatic real gain_im = (-$sin(w * gm_lag) * pole_re - $cos(w * gm_lag) * pole_im) * pole_scale;
    i_re = gm * (gain_re * emf_re - gain_im * emf_im);
    i_im = gm * (gain_re * emf_im + gain_im * emf_re);
  end

  assign i_dc = gm * (emf_dc + noise) + gm_aux * aux;

  // input noise
  // White density noise_white^2 plus K / f, the flicker part as a bank of Ornstein-Uhlenbeck
  // terms two to a decade from 1 Hz to 10 MHz (equal variances K ln(r) give K / f within 1 %
  // from 30 Hz to 450 kHz).
  // Each tick draws the exact average of every term over the elapsed interval, jointly with
  // the term's end value, and that average is held for the next interval.
  localparam int FlickerTerms = 15;
  localparam real LowestCorner = 1.0;
  localparam real CornerRatio = 3.1622776601683795;

  longint unsigned state;
  bit  has_spare = 1'b0;
  real spare, last_tick = 0.0;
  real flicker[FlickerTerms];

  // coefficients of one interval length, kept while the ticks keep their spacing
  real cached_span = 0.0;
  real decay[FlickerTerms], mean_ratio[FlickerTerms], end_scale[FlickerTerms];
  real shared_scale[FlickerTerms], own_scale[FlickerTerms];

  initial begin
    state = 64'd0;
    foreach (flicker[term]) flicker[term] = 0.0;
  end

  task automatic interval_coefficients(real span, real variance);
    real tau, a, first, second, shared, rest;
    foreach (flicker[term]) begin
      tau = 1.0 / (2.0 * Pi * LowestCorner * $pow(CornerRatio, term));
      a = span / tau;
      decay[term] = $exp(-a);
      mean_ratio[term] = one_minus_exp(a) / a;
      first = variance * one_minus_exp(2.0 * a);
      second = a < 1.0e-3 ? variance * a * (2.0 / 3.0 - a * (0.5 - 7.0 * a / 30.0))
                          : variance * (2.0 * a - 3.0 + 4.0 * decay[term] - decay[term] * decay[term]) / (a * a);
      shared = variance * one_minus_exp(a) * one_minus_exp(a) / a;
      rest = second - shared * shared / first;
      end_scale[term] = $sqrt(first);
      shared_scale[term] = shared / end_scale[term];
      own_scale[term] = rest > 0.0 ? $sqrt(rest) : 0.0;
    end
    cached_span = span;
  endtask

  always @(tick) begin
    automatic real now = $realtime;
    automatic real span = now - last_tick;
    automatic real variance = noise_flicker * $ln(CornerRatio);
    automatic real sum, draw, mean;
    if (noise_on && span > 0.0) begin
      if (state == 64'd0) begin
        state = stream_state(2);
        foreach (flicker[term]) flicker[term] = $sqrt(variance) * normal(state, has_spare, spare);
      end
      sum = noise_white * $sqrt(1.0 / (2.0 * span)) * normal(state, has_spare, spare);
      if (variance > 0.0) begin
        if (span > cached_span * (1.0 + 1.0e-9) || span < cached_span * (1.0 - 1.0e-9))
          interval_coefficients(span, variance);
        foreach (flicker[term]) begin
          draw = normal(state, has_spare, spare);
          mean = mean_ratio[term] * flicker[term] + shared_scale[term] * draw + own_scale[term] * normal(state, has_spare, spare);
          flicker[term] = decay[term] * flicker[term] + end_scale[term] * draw;
          sum += mean;
        end
      end
      noise = sum;
    end
    last_tick = now;
  end

endmodule
