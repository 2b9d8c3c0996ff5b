`timescale 1s / 1fs

// Integrator on c_int with finite gain, leak through int_gain x rout, and clipping at int_swing
module integrator_model
  import readout_model_pkg::*;
(
    input  logic rst,
    input  real  i_dc,
    input  real  i_re,
    input  real  i_im,
    input  real  injected,
    output real  segment[SegSize]
);

  real seen = 0.0;

  initial foreach (segment[index]) segment[index] = 0.0;

  // Each change of an input closes the interval with the current that held during it, then
  // takes the new current. Several changes at one instant close intervals of zero length.
  always @(rst or i_dc or i_re or i_im or injected) begin
    automatic real now = $realtime;
    automatic real charge = segment[SegCharge];
    automatic real signal = segment[SegSignal];
    automatic real current, signal_current;
    if (now > segment[SegTime]) begin
      advance(segment, now, charge, signal, current, signal_current);
      segment[SegBefore] = clip(output_voltage(charge, current), int_swing);
      segment[SegSignalBefore] = output_voltage(signal, signal_current);
    end
    if (rst) begin
      charge = 0.0;
      signal = 0.0;
    end else begin
      charge = clip(charge + injected - seen, charge_limit());
    end
    seen = injected;
    segment[SegTime] = now;
    segment[SegCharge] = charge;
    segment[SegSignal] = signal;
    segment[SegDc] = rst ? 0.0 : i_dc;
    segment[SegRe] = rst ? 0.0 : i_re;
    segment[SegIm] = rst ? 0.0 : i_im;
    segment[SegCos] = $cos(omega() * now);
    segment[SegSin] = $sin(omega() * now);
  end

endmodule
