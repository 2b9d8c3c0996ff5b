`timescale 1s / 1fs

// Host of the model runs of model/run_model.py: sources with the timing of
// benches/readout_bench.inc, pol toggled between the halves, and the records.
module model_bench;

  import readout_model_pkg::*;

  localparam real FirstEdge = 10.0e-6;
  localparam real ResetRelease = 4.0e-6;

  logic clk;
  logic rst_n = 1'b1;
  logic drive_in;
  logic ref0;
  logic ref1;
  logic pol = 1'b0;
  logic rrl_en = 1'b1;
  real  vos = 16.0e-3;
  real  amp_pp = 500.0e-6;
  logic drive_out, bitstream, trim_done, trim_limit;
  logic [5:0] code;

  readout_model dut (.*);

  int  periods = 30000;
  int  pol_period = 0;
  int  edges_from = -1;
  int  edges_to = -1;
  real period, clock_period;
  string out = "model_run";
  int  bits_file, edges_file;
  bit  started = 1'b0;

  initial begin
    int number;
    real setting;
    load_parameters();
    if ($value$plusargs("periods=%d", number)) periods = number;
    if ($value$plusargs("pol_period=%d", number)) pol_period = number;
    if ($value$plusargs("edges_from=%d", number)) edges_from = number;
    if ($value$plusargs("edges_to=%d", number)) edges_to = number;
    if ($value$plusargs("rrl_en=%d", number)) rrl_en = number != 0;
    if ($value$plusargs("vos=%g", setting)) vos = setting;
    if ($value$plusargs("amp_pp=%g", setting)) amp_pp = setting;
    void'($value$plusargs("out=%s", out));
    if (periods < 1) $fatal(1, "model_bench: +periods must be at least 1");
    period = 1.0 / f_drive;
    clock_period = period / 16.0;
    bits_file = $fopen({out, "_bits.txt"}, "w");
    edges_file = $fopen({out, "_edges.txt"}, "w");
    if (bits_file == 0 || edges_file == 0) $fatal(1, "model_bench: cannot write %s_*.txt", out);
    $fdisplay(bits_file, "# period bitstream pol");
    $fdisplay(edges_file, "# time total signal clipped");
    started = 1'b1;
  end

  // sources
  host_sources #(.FirstEdge(FirstEdge)) host (
      .start   (started),
      .clk     (clk),
      .drive_in(drive_in),
      .ref0    (ref0),
      .ref1    (ref1)
  );

  // rst_n starts high and falls just after time 0. A two-state simulation has no x, and the
  // sequencer's asynchronous reset needs an edge.
  initial begin
    wait (started);
    #(1.0e-9);
    rst_n = 1'b0;
    #(ResetRelease - $realtime);
    rst_n = 1'b1;
  end

  // The host changes pol a quarter period before the drive edge that loads it.
  initial begin
    wait (started);
    if (pol_period > 0) begin
      #(FirstEdge + (real'(pol_period) - 0.25) * period - $realtime);
      pol = ~pol;
    end
  end

  // records
  initial begin
    wait (started);
    for (int index = 0; index < periods; index++) begin
      #(FirstEdge + (real'(index) + 0.5) * period - $realtime);
      $fdisplay(bits_file, "%0d %0d %0d", index, bitstream, pol);
    end
    #(0.25 * period);
    $fclose(bits_file);
    $fclose(edges_file);
    $finish;
  end

  always @(dut.chp) begin
    automatic real now = $realtime;
    automatic real index = (now - FirstEdge) / period;
    if (started && index >= real'(edges_from) && index < real'(edges_to) + 1.0)
      $fdisplay(edges_file, "%.15e %.9e %.9e %0d", now, integrator_output(dut.integrator_segment, now),
                integrator_signal_output(dut.integrator_segment, now), integrator_clipped(dut.integrator_segment, now));
  end

  // read a nanosecond after trim_done, once its followers have settled
  always @(posedge trim_done) begin
    automatic real done = $realtime;
    #(1.0e-9);
    $display("trim_code = %0d", code);
    $display("trim_done_periods = %.3f", (done - ResetRelease) / period);
    $display("trim_limit = %0d", trim_limit);
  end

endmodule
