`timescale 1s / 1fs

// StrongARM comparator with SR latch, deciding at the rising edge of its clock
module comparator_model
  import readout_model_pkg::*;
(
    input  logic clk,
    input  real  segment[SegSize],
    output logic q
);

  longint unsigned state = 64'd0;
  bit  has_spare = 1'b0;
  real spare;

  initial q = 1'b0;

  always @(posedge clk) begin
    automatic real input_voltage = integrator_output(segment, $realtime) - cmp_offset;
    if (noise_on) begin
      if (state == 64'd0) state = stream_state(3);
      input_voltage += cmp_noise * normal(state, has_spare, spare);
    end
    q <= input_voltage > 0.0;
  end

endmodule
