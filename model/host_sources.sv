`timescale 1s / 1fs

// Host clock, drive and references of the model's benches, timed as benches/readout_bench.inc
module host_sources
  import readout_model_pkg::*;
#(
    parameter real FirstEdge = 10.0e-6
) (
    input  bit   start,
    output logic clk,
    output logic drive_in,
    output logic ref0,
    output logic ref1
);

  real period, clock_period;

  initial begin
    clk = 1'b0;
    drive_in = 1'b0;
    ref0 = 1'b0;
    ref1 = 1'b0;
  end

  // Every edge time is worked out from its own count, so no rounding builds up over a run,
  // and drive and reference edges fall on falling clock edges.
  initial begin
    wait (start);
    period = 1.0 / f_drive;
    clock_period = period / 16.0;
    for (longint count = 0; ; count++) begin
      #(FirstEdge - 0.5 * clock_period + 0.5 * real'(count) * clock_period - $realtime);
      clk = count % 2 == 0;
    end
  end

  task automatic square(ref logic wave, input real delay);
    for (longint count = 0; ; count++) begin
      #(FirstEdge + delay + 0.5 * real'(count) * period - $realtime);
      wave = count % 2 == 0;
    end
  endtask

  initial begin
    wait (start);
    wait (period > 0.0);
    square(drive_in, 0.0);
  end

  initial begin
    wait (start);
    wait (period > 0.0);
    square(ref0, 5.0 * clock_period);
  end

  initial begin
    wait (start);
    wait (period > 0.0);
    square(ref1, 7.0 * clock_period);
  end

endmodule
