`timescale 10ns / 10ns

// Start-up sequencer of the readout. After reset it aligns a 16-clock phase counter to the
// rising edge of drive_in and counts drive periods: period 0 is a start-up wait, periods 1 and 2
// hold a 6-bit SAR trim of the auxiliary transconductor (one reset clock, two integration clocks
// and a comparator strobe per bit), and from period 3 on the readout converts with one strobe per
// drive period, on phase 15, while the ripple loop runs in fast mode until period 64 if enabled.
// trim_limit rises with trim_done when the SAR ended on code 0 or 63, where the offset may lie
// beyond the trim's span.
module trim_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       drive_in,
    input  logic       rrl_en,
    output logic       trim_done,
    output logic       trim_limit,
    output logic       int_rst,
    output logic       rip_rst,
    output logic       fast,
    output logic       strobe,
    output logic [5:0] code
);

  localparam int FastPeriods = 64;

  // drive edge detection
  // Both registers reset high, so a drive_in that is already high when reset is released is
  // not taken for a rise. The counters would otherwise align to the release.
  logic drive_sync, drive_prev, drive_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drive_sync <= 1'b1;
      drive_prev <= 1'b1;
    end else begin
      drive_sync <= drive_in;
      drive_prev <= drive_sync;
    end
  end

  assign drive_rise = drive_sync & ~drive_prev;

  // phase and period counters
  logic       aligned;
  logic [3:0] phase;
  logic [6:0] period;
  logic       aligned_next;
  logic [3:0] phase_next;
  logic [6:0] period_next;

  always_comb begin
    aligned_next = aligned;
    phase_next   = phase;
    period_next  = period;
    if (!aligned) begin
      if (drive_rise) begin
        aligned_next = 1'b1;
        phase_next   = 4'd1;
      end
    end else begin
      phase_next = phase + 4'd1;
      if (phase == 4'd15 && period != 7'(FastPeriods)) period_next = period + 7'd1;
    end
  end

  // The counters run one clock ahead of the outputs: phase 0 is the clock in which the rise of
  // drive_in is first seen, so the registered outputs are decoded from the next counter state.
  logic [4:0] step_next;
  logic       sar_next, done_next;

  always_comb begin
    step_next = {period_next == 7'd2, phase_next};
    sar_next  = aligned_next && (period_next == 7'd1 || period_next == 7'd2);
    done_next = aligned_next && period_next >= 7'd3;
  end

  // integration clocks of the SAR
  function automatic logic integrating(input logic [4:0] step);
    case (step)
      5'd1, 5'd2, 5'd4, 5'd5, 5'd7, 5'd8, 5'd10, 5'd11, 5'd13, 5'd14, 5'd16, 5'd17: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  // strobe clocks of the SAR, one after each pair of integration clocks
  function automatic logic sar_strobe(input logic [4:0] step);
    case (step)
      5'd3, 5'd6, 5'd9, 5'd12, 5'd15, 5'd18: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      aligned    <= 1'b0;
      phase      <= 4'd0;
      period     <= 7'd0;
      trim_done  <= 1'b0;
      trim_limit <= 1'b0;
      int_rst    <= 1'b1;
      rip_rst    <= 1'b1;
      fast       <= 1'b0;
      strobe     <= 1'b0;
    end else begin
      aligned    <= aligned_next;
      phase      <= phase_next;
      period     <= period_next;
      trim_done  <= done_next;
      trim_limit <= done_next && (code == 6'd0 || code == 6'd63);
      int_rst    <= !(done_next || (sar_next && integrating(step_next)));
      rip_rst    <= !(done_next && rrl_en);
      fast       <= done_next && rrl_en && period_next < 7'(FastPeriods);
      strobe     <= done_next ? phase_next == 4'd15 : sar_next && sar_strobe(step_next);
    end
  end

  // SAR register
  // The decision is taken on the falling clock edge inside the strobe clock, which is also the
  // reset clock of the next bit, so the DAC has half a clock to settle before integration.
  // CH1 is held crossed until trim_done, so a residual offset that still needs a higher code
  // drives the integrator negative and the comparator low: the trial bit is kept on comp = 0.
  logic [2:0] bit_index;

  always_comb begin
    case ({period == 7'd2, phase})
      5'd3:    bit_index = 3'd5;
      5'd6:    bit_index = 3'd4;
      5'd9:    bit_index = 3'd3;
      5'd12:   bit_index = 3'd2;
      5'd15:   bit_index = 3'd1;
      default: bit_index = 3'd0;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'b100000;
    end else if (strobe && !trim_done) begin
      code[bit_index] <= !comp;
      if (bit_index != 3'd0) code[bit_index-3'd1] <= 1'b1;
    end
  end

endmodule
