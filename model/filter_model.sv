`timescale 1s / 1fs

// Electro-thermal filter driven by the heater drive: offset, 30 kHz EMF as a phasor, source noise
module filter_model
  import readout_model_pkg::*;
(
    input  logic drive,
    input  logic tick,
    input  real  vos,
    input  real  amp_pp,
    output real  emf_dc,
    output real  emf_re,
    output real  emf_im
);

  real last_rise = 0.0;
  bit  driven = 1'b0;
  real noise = 0.0;

  // EMF
  // The EMF is (amp_pp / 2) sin(w (t - t_rise) - phi), locked to the last rising edge of
  // the drive, so pol (which moves that edge by half a period) inverts it. As a phasor on
  // absolute time that is (amp_pp / 2) exp(j (-pi/2 - w t_rise - phi)).
  // The signal stops one period after the last rising edge of the drive (reset, trim_done
  // low again, or the long half-period at a pol toggle).
  always @(posedge drive) begin
    last_rise = $realtime;
    driven = 1'b1;
    fork
      begin
        #(1.05 / f_drive);
        if ($realtime - last_rise > 1.0 / f_drive) driven = 1'b0;
      end
    join_none
  end

  always_comb begin
    automatic real angle = -0.5 * Pi - omega() * last_rise - filter_phase_rad();
    emf_re = driven ? 0.5 * amp_pp * $cos(angle) : 0.0;
    emf_im = driven ? 0.5 * amp_pp * $sin(angle) : 0.0;
  end

  // source noise
  // 4kT of both 10 kOhm arms, as the average over each tick interval, held for the next one
  longint unsigned state;
  bit  has_spare = 1'b0;
  real spare, last_tick = 0.0;

  initial state = 64'd0;

  always @(tick) begin
    automatic real now = $realtime;
    automatic real span = now - last_tick;
    automatic real density;
    if (noise_on && span > 0.0) begin
      if (state == 64'd0) state = stream_state(1);
      density = 4.0 * Boltzmann * (temp_c + 273.15) * 2.0 * r_source;
      noise = $sqrt(density / (2.0 * span)) * normal(state, has_spare, spare);
    end
    last_tick = now;
  end

  assign emf_dc = vos + noise;

endmodule
