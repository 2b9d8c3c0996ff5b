`timescale 1ns / 1ps

// Self-checking testbench of trim_sequencer with a behavioural integrator and comparator.
module trim_sequencer_tb;

  localparam real ClockNs = 1.0e9 / 480.0e3;
  localparam real DriveNs = 16.0 * ClockNs;
  localparam real LsbMv   = 0.97;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp = 1'b0;
  logic       drive_in = 1'b0;
  logic       rrl_en = 1'b1;
  logic       trim_done, trim_limit, int_rst, rip_rst, fast, strobe;
  logic [5:0] code;

  trim_sequencer dut (.*);

  int  failures = 0;
  int  reset_unknowns = 0;
  real offset_mv = 0.0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // clocks
  // drive_in changes half a clock away from the rising clock edge, as the bench sources do
  always #(ClockNs / 2.0) clk = ~clk;

  initial begin
    #(ClockNs * 5.0);
    forever begin
      drive_in = 1'b1;
      #(DriveNs / 2.0);
      drive_in = 1'b0;
      #(DriveNs / 2.0);
    end
  end

  // integrator and comparator, with CH1 crossed as it is during the trim
  real integral = 0.0;

  function automatic real residual_mv(input logic [5:0] value);
    return offset_mv - (real'(value) - 31.5) * LsbMv;
  endfunction

  always @(posedge clk) begin
    if (int_rst !== 1'b0) integral = 0.0;
    else integral = integral + residual_mv(code);
  end

  always @(posedge strobe) comp <= #5 integral < 0.0;

  // unknowns after reset
  // A reduction XOR is used because $isunknown of a concatenation misreads in Icarus 13.
  always @(posedge clk or negedge clk) begin
    if (rst_n && (^{trim_done, trim_limit, int_rst, rip_rst, fast, strobe, code}) === 1'bx) begin
      reset_unknowns++;
      if (reset_unknowns <= 5)
        $display("unknown output at %0t: %b %b %b %b %b %b %b", $time, trim_done, trim_limit, int_rst, rip_rst, fast,
                 strobe, code);
    end
  end

  // timing monitors
  int     periods = -1;
  int     clocks_in_period = 0;
  int     low_clocks = 0;
  int     strobes_in_period = 0;
  int     sar_strobes = 0;
  logic   strobe_seen = 1'b0;
  logic   done_seen = 1'b0;
  logic   checking = 1'b0;

  always @(posedge drive_in) begin
    if (checking) begin
      if (periods >= 4 && strobes_in_period != 1) fail($sformatf("%0d strobes in period %0d", strobes_in_period, periods));
      if (periods >= 3 && strobe !== 1'b1) fail("strobe not high at the rise of drive_in");
      periods++;
      strobes_in_period = 0;
    end
  end

  always @(posedge clk) begin
    if (checking) begin
      if (trim_limit !== 1'b0 && trim_done !== 1'b1) fail("trim_limit without trim_done");
      if (strobe === 1'b1) begin
        strobes_in_period++;
        if (strobe_seen) fail("strobe wider than one clock");
        if (!trim_done) begin
          sar_strobes++;
          if (low_clocks != 2) fail($sformatf("SAR strobe after %0d integration clocks", low_clocks));
        end
      end
      strobe_seen = strobe;
      low_clocks = int_rst === 1'b0 ? low_clocks + 1 : 0;
    end
  end

  // release_high releases the reset while drive_in is high, in the middle of a drive pulse
  task automatic run_trim(input real offset, input logic enable, input logic release_high = 1'b0);
    logic [5:0] expected, frozen;
    logic       at_end;
    offset_mv = offset;
    rrl_en = enable;
    periods = -1;
    sar_strobes = 0;
    checking = 1'b0;
    rst_n = 1'b0;
    #(ClockNs * 3.3);
    if (code !== 6'b100000 || trim_done !== 1'b0 || trim_limit !== 1'b0 || int_rst !== 1'b1 || rip_rst !== 1'b1
        || strobe !== 1'b0)
      fail("outputs during reset");
    if (release_high) @(posedge drive_in);
    else @(negedge drive_in);
    #(ClockNs * 2.3);
    rst_n = 1'b1;
    checking = 1'b1;

    // the first rise after reset starts period 0
    @(posedge drive_in);
    repeat (3) @(posedge drive_in);
    if (trim_done !== 1'b0) fail("trim_done before period 3");
    repeat (2) @(posedge clk);
    if (trim_done !== 1'b1) fail("trim_done not set at the start of period 3");
    if (sar_strobes != 6) fail($sformatf("%0d SAR strobes", sar_strobes));

    expected = 6'd0;
    for (int value = 63; value >= 0; value--)
      if (residual_mv(6'(value)) > 0.0) begin
        expected = 6'(value);
        break;
      end
    if (code !== expected) fail($sformatf("offset %0.2f mV: code %b, expected %b", offset, code, expected));
    at_end = expected == 6'd0 || expected == 6'd63;
    if (trim_limit !== at_end) fail($sformatf("offset %0.2f mV: trim_limit %b with code %b", offset, trim_limit, code));
    frozen = code;

    repeat (2) @(posedge drive_in);
    if (int_rst !== 1'b0) fail("int_rst after trim");
    if (rip_rst !== !enable) fail("rip_rst after trim");
    if (fast !== enable) fail("fast after trim");

    // period 64 ends fast mode
    while (periods < 63) @(posedge drive_in);
    repeat (2) @(posedge clk);
    if (fast !== enable) fail("fast before period 64");
    @(posedge drive_in);
    repeat (2) @(posedge clk);
    if (fast !== 1'b0) fail("fast after period 64");
    if (code !== frozen) fail("code changed after trim");
    if (trim_limit !== at_end) fail("trim_limit changed after trim");
    $display("offset %6.2f mV rrl_en %b release_high %b: code %b trim_limit %b", offset, enable, release_high, code,
             trim_limit);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    run_trim(0.0, 1'b1);
    run_trim(16.0, 1'b1);
    run_trim(-16.0, 1'b0);
    run_trim(0.3, 1'b1);
    run_trim(-7.7, 1'b1);
    run_trim(40.0, 1'b0);
    run_trim(-40.0, 1'b1);
    run_trim(30.0, 1'b1);
    run_trim(30.8, 1'b0);
    run_trim(-29.3, 1'b1);
    run_trim(-30.8, 1'b1);
    run_trim(16.0, 1'b1, 1'b1);
    run_trim(-40.0, 1'b0, 1'b1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    if (failures != 0 || reset_unknowns != 0) $fatal(1, "trim_sequencer_tb failed");
    $finish;
  end

endmodule
