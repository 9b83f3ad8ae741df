// ---------------------------------------------------------------------------
// shelt_sequencer.sv  wake-up sequencer of the SHELT front end
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module shelt_sequencer (
  input  logic clk,
  input  logic pd,
  output logic bias_en,
  output logic pre,
  output logic ready,
  output logic park
);

  // State codes
  // The sequence steps through a Gray code, so each output decode sees one
  // bit change at a time. Codes 100, 101 and 111 are unused.
  localparam logic [2:0] OFF       = 3'b000;
  localparam logic [2:0] BIAS      = 3'b001;
  localparam logic [2:0] PRECHARGE = 3'b011;
  localparam logic [2:0] SETTLE    = 3'b010;
  localparam logic [2:0] READY     = 3'b110;

  // Cycles per state
  localparam int BIAS_CYCLES      = 22;
  localparam int PRECHARGE_CYCLES = 18;
  localparam int SETTLE_CYCLES    = 6;

  logic       pd_n;
  logic       pd_hold;
  logic       sync_clk;
  logic       sync_first;
  logic       released;
  logic       clock_enable;
  logic       gated_clk;
  logic [2:0] state, next_state;
  logic [4:0] count, next_count;

  // Reset inverter
  assign pd_n = ~pd;

  // Synchroniser clock
  // The kit cell sg13g2_or2_1 holds the clock high while PD is high, so that
  // no register and no clock net switches in power-down. A release of PD
  // while CLK is high gives no early edge. PD rising while CLK is low gives
  // one edge, which meets every register already in reset.
  // The gate takes PD through a second kit inverter, so that the PD pin
  // drives the reset inverter alone. With the pin on the gate, the power
  // bench's transient stopped at clock edges with "timestep too small" at
  // node pd.
  sg13g2_inv_1 hold_inverter (
    .Y (pd_hold),
    .A (pd_n)
  );

  sg13g2_or2_1 sync_clock_gate (
    .X (sync_clk),
    .A (clk),
    .B (pd_hold)
  );

  // PD release synchroniser
  // The two stages are the SYNC state: the state register leaves OFF on the
  // third clock edge after PD falls.
  always_ff @(posedge sync_clk or negedge pd_n)
    if (!pd_n) begin
      sync_first <= 1'b0;
      released   <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      released   <= sync_first;
    end

  // Clock gate
  // The kit cells are instantiated here and their own Verilog models are
  // compiled with this file in Icarus. In OFF only the synchroniser sees the
  // clock.
  assign clock_enable = released | (state != OFF);

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clk),
    .CLK  (sync_clk),
    .GATE (clock_enable)
  );

  // State register and cycle counter
  always_ff @(posedge gated_clk or negedge pd_n)
    if (!pd_n) begin
      state <= OFF;
      count <= 5'd0;
    end else begin
      state <= next_state;
      count <= next_count;
    end

  always_comb begin
    next_state = state;
    next_count = count + 5'd1;
    case (state)
      OFF: begin
        next_count = 5'd0;
        if (released) next_state = BIAS;
      end
      BIAS:
        if (count == 5'(BIAS_CYCLES - 1)) begin
          next_state = PRECHARGE;
          next_count = 5'd0;
        end
      PRECHARGE:
        if (count == 5'(PRECHARGE_CYCLES - 1)) begin
          next_state = SETTLE;
          next_count = 5'd0;
        end
      SETTLE:
        if (count == 5'(SETTLE_CYCLES - 1)) begin
          next_state = READY;
          next_count = 5'd0;
        end
      READY:
        next_count = 5'd0;
      default: begin
        next_state = OFF;
        next_count = 5'd0;
      end
    endcase
  end

  // Outputs
  assign bias_en = (state == BIAS) | (state == PRECHARGE) | (state == SETTLE) | (state == READY);
  assign pre     = (state == PRECHARGE);
  assign ready   = (state == READY);

  // The integrator states are parked at VDD until the precharge sets them,
  // so that the bias block's start-up cannot leave the filter in the state
  // where its feedback exceeds the input. Unused codes park too.
  assign park    = ~((state == PRECHARGE) | (state == SETTLE) | (state == READY));

endmodule
