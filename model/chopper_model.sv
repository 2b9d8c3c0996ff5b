`timescale 1s / 1fs

// CH1: demodulates the transconductor current into the integrator's virtual grounds
module chopper_model
  import readout_model_pkg::*;
(
    input  logic chp,
    input  logic chn,
    input  real  i_dc,
    input  real  i_re,
    input  real  i_im,
    output real  o_dc,
    output real  o_re,
    output real  o_im,
    output real  injected
);

  real sign = -1.0;
  real last_sign = -1.0;

  initial injected = 0.0;

  // ch1_charge enters once per completed change of path
  always @(chp or chn) begin
    sign = chopper_sign(chp, chn, last_sign);
    if (chp != chn && sign != last_sign) begin
      injected = injected + ch1_charge;
      last_sign = sign;
    end
  end

  assign o_dc = sign * i_dc;
  assign o_re = sign * i_re;
  assign o_im = sign * i_im;

endmodule
