// ---------------------------------------------------------------------------
// shelt_sequencer_tb.sv  self-checking bench of the wake-up sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module shelt_sequencer_tb;

  // Sequence
  localparam int SYNC_CYCLES      = 2;
  localparam int BIAS_CYCLES      = 22;
  localparam int PRECHARGE_CYCLES = 18;
  localparam int SETTLE_CYCLES    = 6;
  localparam int PERIOD_NS        = 100;
  localparam int READY_NS         = (SYNC_CYCLES + BIAS_CYCLES + PRECHARGE_CYCLES + SETTLE_CYCLES) * PERIOD_NS;

  // Run length
  localparam int SEED           = 1;
  localparam int PULSES         = 600;
  localparam int RESET_CYCLES   = 12;
  localparam int MINIMUM_CHECKS = 10000;

  // State codes of the design, for the deposits only
  localparam logic [2:0] OFF_CODE   = 3'b000;
  localparam logic [7:0] USED_CODES = 8'b0100_1111;    // bit n set for code n

  // Reference phases, for coverage
  localparam int OFF       = 0;
  localparam int SYNC      = 1;
  localparam int BIAS      = 2;
  localparam int PRECHARGE = 3;
  localparam int SETTLE    = 4;
  localparam int READY     = 5;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, pre, ready, park;

  shelt_sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .bias_en (bias_en),
    .pre     (pre),
    .ready   (ready),
    .park    (park)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // Reference model
  // The reference counts the rising clock edges seen since PD last fell and
  // reads the outputs off that count. Under +wrong_reference its BIAS phase
  // is one cycle short, which the checker must catch.
  localparam int EDGE_LIMIT = 1000;

  int bias_cycles = BIAS_CYCLES;
  int edges_low   = 0;

  always @(posedge clk or posedge pd)
    if (pd)                          edges_low <= 0;
    else if (edges_low < EDGE_LIMIT) edges_low <= edges_low + 1;

  function automatic int phase(input int edges);
    int bias_end, precharge_end, settle_end;
    bias_end      = SYNC_CYCLES + bias_cycles;
    precharge_end = bias_end + PRECHARGE_CYCLES;
    settle_end    = precharge_end + SETTLE_CYCLES;
    if (edges == 0)             return OFF;
    if (edges <= SYNC_CYCLES)   return SYNC;
    if (edges <= bias_end)      return BIAS;
    if (edges <= precharge_end) return PRECHARGE;
    if (edges <= settle_end)    return SETTLE;
    return READY;
  endfunction

  function automatic logic [3:0] expected(input int edges);
    int current;
    current  = phase(edges);
    expected = {current >= BIAS, current == PRECHARGE, current == READY, current <= BIAS};
  endfunction

  // Tallies
  int failures        = 0;
  int unknown_outputs = 0;
  int checks          = 0;
  int pd_in_phase [6];
  int short_pulses    = 0;
  int short_releases  = 0;
  int long_releases   = 0;
  int deposits        = 0;
  bit comparing       = 1'b0;
  time pd_fell        = 0;    // ns

  function automatic int unknown_bits(input logic [3:0] value);
    unknown_bits = 0;
    for (int index = 0; index < 4; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) unknown_bits++;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 10) $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // Cycle-by-cycle comparison, at the falling clock edge
  always @(negedge clk)
    if (comparing) begin
      checks++;
      if ({bias_en, pre, ready, park} !== expected(edges_low))
        fail($sformatf("outputs %b, reference %b after %0d edges", {bias_en, pre, ready, park},
                       expected(edges_low), edges_low));
    end

  // Wake-up time from PD falling to READY
  always @(posedge ready)
    if (comparing) begin
      checks++;
      if ($time - pd_fell < READY_NS || $time - pd_fell > READY_NS + PERIOD_NS)
        fail($sformatf("ready %0d ns after PD fell", $time - pd_fell));
    end

  // Clock gates
  // Both gated clocks must stay still while PD is high, but for the one edge
  // that PD gives them when it rises while CLK is low.
  time pd_rose = 0;    // ns

  always @(posedge dut.sync_clk)
    if (comparing && pd && $time != pd_rose) fail("synchroniser clock edge with PD high");

  always @(posedge dut.gated_clk)
    if (comparing && pd && $time != pd_rose) fail("gated clock edge with PD high");

  // Stimulus helpers
  // PD moves only between clock edges, 7 ns or more away from either edge,
  // so the synchroniser's outcome is defined in a zero-delay simulation.
  int seed = SEED;

  function automatic int draw(input int low, input int high);
    draw = low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic time clear_of_edges(input time moment);
    time offset;
    offset = moment % (PERIOD_NS / 2);
    if (offset < 7)                 return moment + 7 - offset;
    if (offset > PERIOD_NS / 2 - 7) return moment + PERIOD_NS / 2 - offset + 7;
    return moment;
  endfunction

  task automatic hold(input int length_ns);
    time target;
    target = clear_of_edges($time + length_ns);
    #(target - $time);
  endtask

  task automatic assert_pd();
    pd_in_phase[phase(edges_low)]++;
    pd_rose = $time;
    pd = 1'b1;
    #1;
    checks++;
    if ({bias_en, pre, ready, park} !== 4'b0001)
      fail($sformatf("outputs %b 1 ns after PD rose", {bias_en, pre, ready, park}));
  endtask

  task automatic release_pd();
    pd = 1'b0;
    pd_fell = $time;
  endtask

  // Reset test
  // The registers start unknown and PD rises from unknown to high at time
  // zero, as it does while the supply ramps. No clock reaches the registers
  // in power-down, so the RTL takes their reset on that edge, where the kit
  // flip-flops take it as a level. Every output must be known, and every one
  // but park low, once PD has been high for two cycles.
  task automatic reset_test();
    logic [3:0] outputs;
    dut.state      = 3'bxxx;
    dut.count      = 5'bxxxxx;
    dut.sync_first = 1'bx;
    dut.released   = 1'bx;
    pd = 1'b1;
    repeat (2) @(posedge clk);
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      checks++;
      outputs = {bias_en, pre, ready, park};
      unknown_outputs += unknown_bits(outputs);
      if (outputs !== 4'b0001) fail($sformatf("outputs %b with PD high after power-up", outputs));
    end
  endtask

  // Unused state codes
  // Each unused code is deposited on the state register in READY. Every
  // output but park must be low while the code is held, the next clock edge must take
  // it to OFF, and the sequence must then run to READY again.
  task automatic unused_code_test();
    release_pd();
    hold(50 * PERIOD_NS);
    for (int code = 0; code < 8; code++) begin
      if (USED_CODES[code]) continue;
      deposits++;
      @(negedge clk);
      if (ready !== 1'b1) fail("not in READY before a deposit");
      dut.state = 3'(code);
      #1;
      checks++;
      unknown_outputs += unknown_bits({bias_en, pre, ready, park});
      if ({bias_en, pre, ready, park} !== 4'b0001)
        fail($sformatf("outputs %b in code %b", {bias_en, pre, ready, park}, 3'(code)));
      @(negedge clk);
      checks++;
      unknown_outputs += unknown_bits({bias_en, pre, ready, park});
      if (dut.state !== OFF_CODE || {bias_en, pre, ready, park} !== 4'b0001)
        fail($sformatf("code %b went to %b with outputs %b", 3'(code), dut.state,
                       {bias_en, pre, ready, park}));
      repeat (BIAS_CYCLES + PRECHARGE_CYCLES + SETTLE_CYCLES + 2) @(negedge clk);
      checks++;
      if ({bias_en, pre, ready, park} !== 4'b1010)
        fail($sformatf("outputs %b after a return from code %b", {bias_en, pre, ready, park}, 3'(code)));
    end
    assert_pd();
  endtask

  // Random PD pulses
  task automatic pulse_series();
    int low_ns, high_ns, kind;
    comparing = 1'b1;
    for (int pulse = 0; pulse < PULSES; pulse++) begin
      kind = draw(0, 9);
      if (kind < 2)      low_ns = draw(10, 2 * PERIOD_NS);
      else if (kind < 7) low_ns = draw(10, 40 * PERIOD_NS);
      else               low_ns = draw(40 * PERIOD_NS, 80 * PERIOD_NS);
      if (low_ns < SYNC_CYCLES * PERIOD_NS) short_releases++;
      if (low_ns > READY_NS + PERIOD_NS)    long_releases++;
      release_pd();
      hold(low_ns);
      assert_pd();

      kind = draw(0, 1);
      if (kind == 0) high_ns = draw(10, SYNC_CYCLES * PERIOD_NS - 10);
      else           high_ns = draw(SYNC_CYCLES * PERIOD_NS, 20 * PERIOD_NS);
      if (high_ns < SYNC_CYCLES * PERIOD_NS) short_pulses++;
      hold(high_ns);
    end
    comparing = 1'b0;
  endtask

  // Main sequence
  initial begin
    if ($test$plusargs("wrong_reference")) bias_cycles = BIAS_CYCLES - 1;
    foreach (pd_in_phase[index]) pd_in_phase[index] = 0;

    reset_test();
    hold(PERIOD_NS / 4);
    pulse_series();
    unused_code_test();

    // Coverage
    // A bench that missed part of its plan could not run as intended, so it
    // stops with an error instead of printing figures.
    foreach (pd_in_phase[index])
      if (pd_in_phase[index] == 0) $fatal(1, "PD was never asserted in phase %0d", index);
    if (short_pulses == 0 || short_releases == 0) $fatal(1, "no PD pulse shorter than the sync");
    if (long_releases < 10) $fatal(1, "only %0d runs into READY", long_releases);
    if (deposits != 8 - $countones(USED_CODES)) $fatal(1, "%0d deposits made", deposits);
    if (checks < MINIMUM_CHECKS) $fatal(1, "only %0d checks made", checks);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
