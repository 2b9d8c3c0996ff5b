`timescale 1s / 1fs

// Trim DAC with its half-LSB search offset and the ripple-loop input through 1/75
module trim_dac_model
  import readout_model_pkg::*;
(
    input  logic [5:0] code,
    input  logic       trimmed,
    input  real        rip,
    output real        aux
);

  assign aux = dac_lsb * (real'(code) - (trimmed ? dac_zero : dac_zero_search)) + dac_ripple_gain * rip;

endmodule
