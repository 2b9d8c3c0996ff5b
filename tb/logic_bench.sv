`timescale 1s / 1fs

// Self-checking testbench of the trim sequencer inside the readout model
module logic_bench;

  import readout_model_pkg::*;

  localparam real FirstEdge = 10.0e-6;
  localparam real RefLowDeg = 22.5;
  localparam real RefHighDeg = 67.5;
  localparam int  FastPeriods = 64;
  localparam int  TrimPeriods = 8;
  localparam int  DroppedPeriods = 32;
  localparam int  CountedPeriods = 64;
  localparam real CountTolerance = 3.0;

  // ideal codes of the trims at the ends of the span and beyond it
  localparam real TrimIdeals[10] = '{-40.0, -3.0, 0.0, 0.8, 20.3, 40.6, 62.2, 63.0, 66.0, 100.0};

  // The model's gate delays are below 1 ns, so 20 ns tells a registered edge from a stray one.
  localparam real EdgeTolerance = 20.0e-9;

  logic       clk;
  logic       rst_n = 1'b1;
  logic       drive_in;
  logic       ref0;
  logic       ref1;
  logic       pol = 1'b0;
  logic       rrl_en = 1'b1;
  real        vos = 16.0e-3;
  real        amp_pp = 500.0e-6;
  logic       drive_out, bitstream, trim_done, trim_limit;
  logic [5:0] code;

  readout_model dut (.*);

  real period, clock_period;
  bit  started = 1'b0;
  int  failures = 0;
  int  checks = 0;

  // The time is copied to a variable first, because $realtime times a constant prints as
  // zero in a Verilator $display.
  task automatic fail(input string what);
    real now = $realtime;
    failures++;
    $display("FAIL at %.3f us: %s", now * 1.0e6, what);
  endtask

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) fail(what);
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ideal code for an offset, and the offset for a code
  function automatic real ideal_code(real offset);
    return dac_zero - gm * offset / (gm_aux * dac_lsb);
  endfunction

  function automatic real offset_for(real ideal);
    return (dac_zero - ideal) * gm_aux * dac_lsb / gm;
  endfunction

  // share of drive periods on ref1 that the filter phase asks for
  function automatic real ones_fraction();
    real phase_deg = filter_phase_rad() * 180.0 / Pi;
    real up = $sin((phase_deg - RefLowDeg) * Pi / 180.0);
    real down = $sin((RefHighDeg - phase_deg) * Pi / 180.0);
    return up / (up + down);
  endfunction

  // parameters and sources
  initial begin
    load_parameters();
    period = 1.0 / f_drive;
    clock_period = period / 16.0;
    started = 1'b1;
  end

  host_sources #(.FirstEdge(FirstEdge)) host (
      .start   (started),
      .clk     (clk),
      .drive_in(drive_in),
      .ref0    (ref0),
      .ref1    (ref1)
  );

  // host view of the registers
  // pol and the bitstream are registered at the rising edge of drive_in. The bench keeps its
  // own copy of pol from that edge, and the reference select follows from both. Every monitor
  // waits on edges, because Verilator takes a block on a plain level list for combinational
  // logic and runs it only when the values that it reads change.
  logic pol_taken = 1'b0;
  real  drive_edge = -1.0;
  real  drive_rise = -1.0;
  real  ref_edge = -1.0;
  real  done_edge = -1.0;
  real  reset_edge = -1.0;
  int   periods_since_reset = -1;

  always @(negedge rst_n) begin
    pol_taken = 1'b0;
    reset_edge = $realtime;
    periods_since_reset = -1;
  end

  always @(posedge rst_n) reset_edge = $realtime;

  always @(posedge drive_in or negedge drive_in) begin
    drive_edge = $realtime;
    if (drive_in && rst_n) begin
      pol_taken = pol;
      drive_rise = $realtime;
      periods_since_reset++;
    end
  end

  always @(posedge ref0 or negedge ref0 or posedge ref1 or negedge ref1) ref_edge = $realtime;

  always @(posedge trim_done or negedge trim_done) done_edge = $realtime;

  function automatic bit near(real moment);
    return moment >= 0.0 && $realtime - moment <= EdgeTolerance;
  endfunction

  // A reset may cut any output at any time, so the edge checks leave it out.
  function automatic bit after_reset();
    return near(reset_edge) || !rst_n;
  endfunction

  // heater drive
  // drive_out moves only at a drive_in edge or when trim_done gates it. No pulse between two
  // drive_in edges is shorter than half a period, and the first one, which starts at
  // trim_done half a clock after a drive_in rise, loses no more than that half clock.
  real drive_out_edge = -1.0;
  bit  drive_out_from_done = 1'b0;

  always @(posedge drive_out or negedge drive_out) begin
    automatic real width = $realtime - drive_out_edge;
    automatic real shortest = 0.5 * period - (drive_out_from_done ? 0.5 * clock_period : 0.0) - EdgeTolerance;
    if (started && !after_reset()) begin
      check(near(drive_edge) || near(done_edge), "drive_out moved away from drive_in and trim_done edges");
      if (drive_out_edge >= 0.0 && !near(done_edge))
        check(width >= shortest, $sformatf("drive_out pulse of %.3f us", width * 1.0e6));
    end
    drive_out_edge = after_reset() ? -1.0 : $realtime;
    drive_out_from_done = near(done_edge);
  end

  // sequencer phase
  // The sequencer's phase 0 is the rising clock edge just after a drive_in rise. trim_done
  // rises there, before either reference, and the conversion strobe on phase 15, half a clock
  // before the next drive_in rise.
  always @(posedge trim_done)
    if (rst_n && !after_reset()) begin
      automatic real delay = $realtime - drive_rise;
      check(magnitude(delay - 0.5 * clock_period) <= 0.25 * clock_period,
            $sformatf("trim_done %.3f us after the drive_in rise", delay * 1.0e6));
    end

  always @(posedge dut.strobe)
    if (trim_done && !after_reset()) begin
      automatic real delay = $realtime - drive_rise;
      check(magnitude(delay - 15.5 * clock_period) <= 0.25 * clock_period,
            $sformatf("conversion strobe %.3f us after the drive_in rise", delay * 1.0e6));
    end

  // level after each drive_in edge: the host's drive, inverted while pol was high at the rise
  always @(posedge drive_in or negedge drive_in) begin
    #(EdgeTolerance);
    if (rst_n && !after_reset())
      check(drive_out === (trim_done && (drive_in ^ pol_taken)),
            $sformatf("drive_out %b with drive_in %b, pol taken %b, trim_done %b", drive_out, drive_in, pol_taken,
                      trim_done));
  end

  // bitstream
  always @(posedge bitstream or negedge bitstream)
    if (started && !after_reset()) check(near(drive_rise), "bitstream moved away from a drive_in rise");

  // chopper
  // CH1 follows ref1 when bitstream xor pol is high, else ref0, and is held crossed (chn high)
  // until trim_done. Its edges come only from the references, and the shortest gap between
  // them is the 135 deg from a ref1 fall to the next ref0 rise.
  real chp_edge = -1.0;

  always @(posedge dut.chp or negedge dut.chp) begin
    automatic real width = $realtime - chp_edge;
    if (started && !after_reset()) begin
      check(near(ref_edge), "chp moved away from a reference edge");
      if (chp_edge >= 0.0)
        check(width >= 0.375 * period - EdgeTolerance, $sformatf("chp pulse of %.3f us", width * 1.0e6));
    end
    chp_edge = after_reset() ? -1.0 : $realtime;
  end

  always @(posedge ref0 or negedge ref0 or posedge ref1 or negedge ref1) begin
    #(EdgeTolerance);
    if (rst_n && !after_reset()) begin
      check(dut.chp === (trim_done && ((bitstream ^ pol_taken) ? ref1 : ref0)),
            $sformatf("chp %b with ref0 %b, ref1 %b, bitstream %b, pol taken %b", dut.chp, ref0, ref1, bitstream,
                      pol_taken));
      check(dut.chn === !dut.chp, "chn is not the inverse of chp");
    end
  end

  // ripple loop
  // The sequencer releases the loop after trim_done while rrl_en is high, in fast mode until
  // period 64, and holds it in reset otherwise. rrl_en is taken at a rising clock edge, so the
  // check runs a quarter clock after each one. Near period 64 fast is left to the checks of
  // the periods on either side.
  logic rrl_taken = 1'b1;

  always @(posedge clk) begin
    logic rip_rst_expected, fast_expected;
    rrl_taken = rrl_en;
    #(0.25 * clock_period);
    if (rst_n && !after_reset()) begin
      rip_rst_expected = !(trim_done && rrl_taken);
      check(dut.rip_rst === rip_rst_expected, $sformatf("rip_rst %b with trim_done %b and rrl_en %b", dut.rip_rst,
                                                         trim_done, rrl_taken));
      if (periods_since_reset < FastPeriods - 1 || periods_since_reset > FastPeriods) begin
        fast_expected = trim_done && rrl_taken && periods_since_reset < FastPeriods;
        check(dut.fast === fast_expected, $sformatf("fast %b in period %0d with rrl_en %b", dut.fast,
                                                     periods_since_reset, rrl_taken));
      end
      if (dut.rip_rst) check(dut.rip == 0.0, $sformatf("ripple loop output %g while held", dut.rip));
    end
  end

  // host sequences
  task automatic wait_periods(input int count);
    repeat (16 * count) @(posedge clk);
  endtask

  // drive period index at the time t, counted from the first drive edge
  function automatic real period_index(real t);
    return (t - FirstEdge) / period;
  endfunction

  // Holds the readout in reset from a quarter clock after a rising clock edge, for a few
  // clocks, then waits for trim_done for at most TrimPeriods periods.
  task automatic reset_and_trim(input real offset, output real done_periods);
    real released;
    vos = offset;
    @(posedge clk);
    #(0.25 * clock_period);
    rst_n = 1'b0;
    #(0.25 * clock_period);
    check(trim_done === 1'b0 && trim_limit === 1'b0 && code === 6'b100000 && drive_out === 1'b0
          && bitstream === 1'b0 && dut.chp === 1'b0 && dut.chn === 1'b1 && dut.rip_rst === 1'b1,
          $sformatf("outputs in reset: trim_done %b trim_limit %b code %b drive_out %b bitstream %b chp %b chn %b",
                    trim_done, trim_limit, code, drive_out, bitstream, dut.chp, dut.chn));
    repeat (3) @(posedge clk);
    #(0.4 * clock_period);
    rst_n = 1'b1;
    released = $realtime;
    done_periods = -1.0;
    for (int clocks = 0; clocks < 16 * TrimPeriods; clocks++) begin
      @(posedge clk or posedge trim_done);
      if (trim_done) begin
        done_periods = ($realtime - released) / period;
        break;
      end
    end
    check(done_periods >= 0.0, $sformatf("no trim_done within %0d drive periods of reset", TrimPeriods));
    if (done_periods >= 0.0) $display("trim at %.2f mV: code %0d, trim_limit %b, done after %.3f periods",
                                     offset * 1.0e3, code, trim_limit, done_periods);
  endtask

  // Code and trim_limit against the model's parameters. Inside the span the code lies within
  // one LSB of the ideal one and trim_limit stays low. At an end and beyond it the code
  // saturates and trim_limit is high.
  task automatic check_trim(input real ideal);
    logic [5:0] kept;
    if (ideal <= 0.5) check(code === 6'd0, $sformatf("code %0d for ideal code %.2f", code, ideal));
    else if (ideal >= 62.5) check(code === 6'd63, $sformatf("code %0d for ideal code %.2f", code, ideal));
    else check(magnitude(real'(code) - ideal) <= 1.0, $sformatf("code %0d for ideal code %.2f", code, ideal));
    check(trim_limit === (code == 6'd0 || code == 6'd63), $sformatf("trim_limit %b with code %0d", trim_limit, code));
    if (ideal > 1.5 && ideal < 61.5)
      check(trim_limit === 1'b0, $sformatf("trim_limit high inside the span, ideal code %.2f", ideal));

    kept = code;
    wait_periods(2);
    check(code === kept && trim_limit === (kept == 6'd0 || kept == 6'd63) && trim_done === 1'b1,
          "code or trim_limit moved after trim_done");
  endtask

  // host count of bitstream xor pol over periods first .. first + count - 1, read in the
  // middle of each period
  task automatic host_count(input int first, input int count, output int ones);
    ones = 0;
    for (int index = first; index < first + count; index++) begin
      #(FirstEdge + (real'(index) + 0.5) * period - $realtime);
      if (bitstream ^ pol) ones++;
    end
  endtask

  initial begin
    real        done_periods, first_ideal, expected;
    int         now_period, ones;
    logic [5:0] first_code;

    wait (started);
    $display("ideal code at 16 mV %.2f, ones fraction %.4f", ideal_code(16.0e-3), ones_fraction());

    // trim from reset, ripple loop on
    reset_and_trim(16.0e-3, done_periods);
    first_ideal = ideal_code(16.0e-3);
    check_trim(first_ideal);
    first_code = code;

    // rrl_en low and high again in fast mode, and after it
    #(FirstEdge + 20.5 * period - $realtime);
    rrl_en = 1'b0;
    #(FirstEdge + 30.5 * period - $realtime);
    rrl_en = 1'b1;
    #(FirstEdge + 70.5 * period - $realtime);
    rrl_en = 1'b0;
    #(FirstEdge + 80.5 * period - $realtime);
    rrl_en = 1'b1;

    // pol toggled in each of the 16 clock phases of a drive period, a quarter clock into it
    now_period = int'($floor(period_index($realtime))) + 2;
    expected = CountedPeriods * ones_fraction();
    for (int phase = 0; phase < 16; phase++) begin
      #(FirstEdge + real'(now_period) * period + (real'(phase) + 0.25) * clock_period - $realtime);
      pol = ~pol;
      host_count(now_period + DroppedPeriods + 1, CountedPeriods, ones);
      $display("pol %b from phase %0d: %0d ones in %0d periods, %.2f expected", pol, phase, ones,
               CountedPeriods, expected);
      check(magnitude(real'(ones) - expected) <= CountTolerance,
            $sformatf("pol %b toggled at phase %0d: host count %0d, expected %.2f", pol, phase, ones, expected));
      now_period += DroppedPeriods + CountedPeriods + 1;
    end

    // reset in mid-run and the trim again
    #(FirstEdge + (real'(now_period) + 0.33) * period - $realtime);
    reset_and_trim(16.0e-3, done_periods);
    check_trim(first_ideal);
    check(code === first_code, $sformatf("code %0d after the reset in mid-run, %0d before", code, first_code));

    // trims at both ends of the span and beyond, ripple loop off
    rrl_en = 1'b0;
    foreach (TrimIdeals[index]) begin
      reset_and_trim(offset_for(TrimIdeals[index]), done_periods);
      check_trim(TrimIdeals[index]);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
