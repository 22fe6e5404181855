// Sequencer for co-simulation

`timescale 1ns / 1ps

module tavio_seq_cosim (
  input  logic clk,
  input  logic en,
  input  logic vddi_on,
  input  logic ppm_en,
  input  logic burst,
  input  logic overrun,
  output logic arm,
  output logic div_en,
  output logic ready
);

  logic rst_n, seq_rst_n;
  logic seq_arm, seq_div_en, seq_ready;

  // always-on reset synchroniser
  tavio_rstsync rstsync (
    .clk  (clk),
    .en   (en),
    .rst_n(rst_n)
  );

  // Hold the sequencer in reset, and its outputs low, while VDDI is off. Its kit cells
  // have no supply then, so they keep no state and drive their outputs to VSS.
  assign seq_rst_n = rst_n & vddi_on;

  tavio_seq seq (
    .clk    (clk),
    .rst_n  (seq_rst_n),
    .ppm_en (ppm_en),
    .burst  (burst),
    .overrun(overrun),
    .arm    (seq_arm),
    .div_en (seq_div_en),
    .ready  (seq_ready)
  );

  assign arm    = seq_arm & vddi_on;
  assign div_en = seq_div_en & vddi_on;
  assign ready  = seq_ready & vddi_on;

endmodule
