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

  logic bias_en, pre, ready, park;

  shelt_sequencer sequencer (
    .clk     (CLK),
    .pd      (PD),
    .bias_en (bias_en),
    .pre     (pre),
    .ready   (ready),
    .park    (park)
  );

  // Output cells
  sg13g2_buf_2 bias_en_buffer (.X(BIAS_EN), .A(bias_en));
  sg13g2_buf_2 pre_buffer     (.X(PRE),     .A(pre));
  sg13g2_inv_1 pre_inverter   (.Y(PRE_N),   .A(pre));
  sg13g2_buf_4 ready_buffer   (.X(READY),   .A(ready));
  sg13g2_inv_1 park_inverter  (.Y(PARK_N),  .A(park));

endmodule
