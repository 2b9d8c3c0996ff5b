`timescale 1s / 1fs

// Bitstream and pol registers, reference mux, heater drive gate and chopper drivers
module phase_logic_model
  import readout_model_pkg::*;
(
    input  logic rst_n,
    input  logic drive_in,
    input  logic pol,
    input  logic ref0,
    input  logic ref1,
    input  logic comp,
    input  logic trim_done,
    output logic drive_out,
    output logic chp,
    output logic chn,
    output logic bitstream
);

  logic bit_reg = 1'b0;
  logic pol_reg = 1'b0;
  logic drive_last = 1'b0;
  logic drive_level = 1'b0;
  logic chop_level = 1'b0;

  initial begin
    drive_out = 1'b0;
    chp = 1'b0;
    chn = 1'b1;
  end

  // The registers and the levels they select are worked out in one block, so drive_out
  // never shows the old pol for a delta cycle at the drive edge that loads a new one.
  always @(drive_in or ref0 or ref1 or rst_n or trim_done) begin
    if (!rst_n) begin
      bit_reg = 1'b0;
      pol_reg = 1'b0;
    end else if (drive_in && !drive_last) begin
      bit_reg = comp;
      pol_reg = pol;
    end
    drive_last = drive_in;
    drive_level = trim_done && (drive_in ^ pol_reg);
    chop_level = trim_done && ((bit_reg ^ pol_reg) ? ref1 : ref0);
  end

  assign bitstream = bit_reg;

  // drivers
  // chp and chn cross chopper_cross apart (chn later when positive) around chopper_delay.
  // CH1 is held crossed (chn high) until trim_done.
  always @(drive_level)
    if (drive_delay > 0.0) drive_out <= #(drive_delay) drive_level;
    else drive_out <= drive_level;

  always @(chop_level) begin
    if (chopper_delay - 0.5 * chopper_cross > 0.0) chp <= #(chopper_delay - 0.5 * chopper_cross) chop_level;
    else chp <= chop_level;
    if (chopper_delay + 0.5 * chopper_cross > 0.0) chn <= #(chopper_delay + 0.5 * chopper_cross) !chop_level;
    else chn <= !chop_level;
  end

endmodule
