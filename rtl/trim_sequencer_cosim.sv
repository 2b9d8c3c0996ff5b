`timescale 10ns / 10ns

// The precision sets the co-simulation tick. ngspice backs up after a rejected time step, and
// the Icarus shim reports a time-reversal error when that step is longer than one tick.

// d_cosim sees one input and one output vector, so the port order never depends on the tool.
// d_cosim maps the first node of a vector to its leftmost bit, so the ranges ascend and bit i
// is the i-th node of the instance's list.
module trim_sequencer_cosim (
    input  logic [0:4]  pins_in,
    output logic [0:11] pins_out
);

  trim_sequencer sequencer (
      .clk      (pins_in[0]),
      .rst_n    (pins_in[1]),
      .comp     (pins_in[2]),
      .drive_in (pins_in[3]),
      .rrl_en   (pins_in[4]),
      .trim_done(pins_out[0]),
      .int_rst  (pins_out[1]),
      .rip_rst  (pins_out[2]),
      .fast     (pins_out[3]),
      .strobe   (pins_out[4]),
      .code     ({pins_out[10], pins_out[9], pins_out[8], pins_out[7], pins_out[6], pins_out[5]}),
      .trim_limit(pins_out[11])
  );

endmodule
