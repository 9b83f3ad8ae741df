// ---------------------------------------------------------------------------
// shelt_sequencer_cells.sv  sequencer with its kit output cells
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module shelt_sequencer_cells (
  input  logic CLK,
  input  logic PD,
  output logic BIAS_EN,
  output logic PRE,
  output logic PRE_N,
  output logic READY,
  output logic PARK_N
);

  // Inner nets
  // SPICE names are not case-sensitive, so no inner net may share a port's
  // name in another case.
  logic seq_bias_en, seq_pre, seq_ready, seq_park;

  shelt_sequencer sequencer (
    .clk     (CLK),
    .pd      (PD),
    .bias_en (seq_bias_en),
    .pre     (seq_pre),
    .ready   (seq_ready),
    .park    (seq_park)
  );

  // Output cells
  sg13g2_buf_2 bias_en_buffer (.X(BIAS_EN), .A(seq_bias_en));
  sg13g2_buf_2 pre_buffer     (.X(PRE),     .A(seq_pre));
  sg13g2_inv_1 pre_inverter   (.Y(PRE_N),   .A(seq_pre));
  sg13g2_buf_4 ready_buffer   (.X(READY),   .A(seq_ready));
  sg13g2_inv_1 park_inverter  (.Y(PARK_N),  .A(seq_park));

endmodule
