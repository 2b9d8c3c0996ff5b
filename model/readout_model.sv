`timescale 1s / 1fs

// Real-number model of the filter and the readout around the trim sequencer's RTL. The filter
// is a bench element, so its offset and amplitude come in as ports; every other figure comes
// from the parameter file named by +params=FILE, and +noise=1 +seed=N turn on seeded noise.
module readout_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       drive_in,
    input  logic       ref0,
    input  logic       ref1,
    input  logic       pol,
    input  logic       rrl_en,
    input  real        vos,
    input  real        amp_pp,
    output logic       drive_out,
    output logic       bitstream,
    output logic       trim_done,
    output logic       trim_limit,
    output logic [5:0] code
);

  import readout_model_pkg::*;

  initial load_parameters();

  logic comp, int_rst, rip_rst, fast, strobe, chp, chn;
  real  emf_dc, emf_re, emf_im;
  real  gm_dc, gm_re, gm_im;
  real  vg_dc, vg_re, vg_im, injected;
  real  aux, rip;
  real  integrator_segment[SegSize];

  // bench filter
  filter_model filter (
      .drive (drive_out),
      .tick  (clk),
      .vos   (vos),
      .amp_pp(amp_pp),
      .emf_dc(emf_dc),
      .emf_re(emf_re),
      .emf_im(emf_im)
  );

  // signal path
  transconductor_model transconductor (
      .tick  (clk),
      .emf_dc(emf_dc),
      .emf_re(emf_re),
      .emf_im(emf_im),
      .aux   (aux),
      .i_dc  (gm_dc),
      .i_re  (gm_re),
      .i_im  (gm_im)
  );

  chopper_model ch1 (
      .chp     (chp),
      .chn     (chn),
      .i_dc    (gm_dc),
      .i_re    (gm_re),
      .i_im    (gm_im),
      .o_dc    (vg_dc),
      .o_re    (vg_re),
      .o_im    (vg_im),
      .injected(injected)
  );

  integrator_model integrator (
      .rst     (int_rst),
      .i_dc    (vg_dc),
      .i_re    (vg_re),
      .i_im    (vg_im),
      .injected(injected),
      .segment (integrator_segment)
  );

  comparator_model comparator (
      .clk    (strobe),
      .segment(integrator_segment),
      .q      (comp)
  );

  // offset correction
  trim_dac_model dac (
      .code   (code),
      .trimmed(trim_done),
      .rip    (rip),
      .aux    (aux)
  );

  ripple_loop_model ripple_loop (
      .tick   (clk),
      .chp    (chp),
      .chn    (chn),
      .fast   (fast),
      .rst    (rip_rst),
      .segment(integrator_segment),
      .rip    (rip)
  );

  // logic
  trim_sequencer sequencer (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .drive_in (drive_in),
      .rrl_en   (rrl_en),
      .trim_done(trim_done),
      .int_rst  (int_rst),
      .rip_rst  (rip_rst),
      .fast     (fast),
      .strobe   (strobe),
      .code     (code),
      .trim_limit(trim_limit)
  );

  phase_logic_model phase_logic (
      .rst_n    (rst_n),
      .drive_in (drive_in),
      .pol      (pol),
      .ref0     (ref0),
      .ref1     (ref1),
      .comp     (comp),
      .trim_done(trim_done),
      .drive_out(drive_out),
      .chp      (chp),
      .chn      (chn),
      .bitstream(bitstream)
  );

endmodule
