`timescale 1ns/1ps

module logic_tb;

  localparam real Period = 6.25;
  localparam real GateDelay = 0.03;

  // the wake-up sequence in rising edges of the gated clock after pd falls
  localparam int BiasEdge = 2;
  localparam int FastFirst = BiasEdge;
  localparam int FastCycles = 16;
  localparam int ReleaseEdge = BiasEdge + 96;
  localparam int ValidEdge = ReleaseEdge + 32;
  localparam int FullSequence = ValidEdge + 10;

  logic       clk = 1'b0;
  logic       pd;
  logic       tmode = 1'b0;
  real        u = 0.0;
  logic       clk_n, ck;
  logic [6:0] therm;
  real        x1, x2;
  logic       bias_en, fast_charge, dac_en, rst1, rst2, valid;
  logic [2:0] code;

  always #(Period / 2) clk = ~clk;

  // clkgen: a NAND of clk and pd_n, then inverters
  assign #GateDelay clk_n = ~(clk & ~pd);
  assign #GateDelay ck = ~clk_n;

  oriel_model model (
    .clk(ck), .tmode, .rst1, .rst2, .dac_en, .u, .therm, .x1, .x2
  );

  oriel_ctrl ctrl (
    .clk(ck), .pd, .tmode, .therm, .bias_en, .fast_charge, .dac_en, .rst1, .rst2, .valid, .code
  );

  // reference count of gated clock edges since pd fell
  int edges = 0;

  // failure bookkeeping by check name
  localparam int Checks = 11;
  string check_names[Checks] = '{
    "bias_en", "fast_charge", "rst1", "rst2", "dac_en", "valid", "code",
    "pd_at_once", "therm_frozen", "tmode_at_once", "codes_move"
  };
  int check_fails[Checks];
  int failures = 0;
  int printed = 0;

  function automatic int check_index(string name);
    for (int i = 0; i < Checks; i++)
      if (check_names[i] == name) return i;
    $fatal(1, "unknown check %s", name);
    return 0;
  endfunction

  task automatic fail(string name, string detail);
    failures++;
    check_fails[check_index(name)]++;
    if (printed < 40) begin
      $display("FAIL %s at %0.3f ns, edge %0d: %s", name, $realtime, edges, detail);
      printed++;
    end
  endtask

  task automatic expect_bit(string name, logic got, logic want);
    if (got !== want) fail(name, $sformatf("expected %b, got %b", want, got));
  endtask

  logic [2:0] code_want = 3'd0;

  always @(posedge ck or posedge pd) begin
    if (pd) begin
      edges <= 0;
      code_want <= 3'd0;
    end else begin
      edges <= edges + 1;
      code_want <= $countones(therm);
    end
  end

  task automatic check_outputs();
    expect_bit("bias_en", bias_en, edges >= BiasEdge);
    expect_bit("fast_charge", fast_charge, edges >= FastFirst && edges < FastFirst + FastCycles);
    expect_bit("rst1", rst1, edges < ReleaseEdge);
    expect_bit("rst2", rst2, edges < ReleaseEdge || tmode);
    expect_bit("dac_en", dac_en, !tmode);
    expect_bit("valid", valid, edges >= ValidEdge);
    if (code !== code_want) fail("code", $sformatf("expected %0d, got %b", code_want, code));
  endtask

  // every output once each cycle, in the low phase of clk
  always @(negedge clk) if (pd !== 1'bx) check_outputs();

  // pd acts at once, without a clock
  always @(posedge pd) begin
    #0.01;
    expect_bit("pd_at_once", bias_en, 1'b0);
    expect_bit("pd_at_once", fast_charge, 1'b0);
    expect_bit("pd_at_once", rst1, 1'b1);
    expect_bit("pd_at_once", rst2, 1'b1);
    expect_bit("pd_at_once", valid, 1'b0);
    if (code !== 3'd0) fail("pd_at_once", $sformatf("code %b", code));
  end

  // tmode: the DACs and integ2 follow at once, the retimed bits hold
  logic [6:0] therm_held;

  always @(tmode) begin
    therm_held = therm;
    #0.01;
    expect_bit("tmode_at_once", dac_en, !tmode);
    expect_bit("tmode_at_once", rst2, tmode || edges < ReleaseEdge);
  end

  always @(therm)
    if (tmode && therm !== therm_held)
      fail("therm_frozen", $sformatf("%b after %b", therm, therm_held));

  task automatic wait_edges(int count);
    while (edges < count) @(posedge ck);
    @(negedge clk);
  endtask

  // pd falls at a given time after a rising edge of clk
  task automatic release_pd(real after_rise);
    @(posedge clk);
    #(after_rise) pd = 1'b0;
  endtask

  task automatic pulse_pd(real width);
    pd = 1'b1;
    #(width);
  endtask

  task automatic power_down(int cycles);
    pd = 1'b1;
    repeat (cycles) @(negedge clk);
  endtask

  int codes_seen;
  logic [7:0] code_mask;

  initial begin
    static int pulse_edges[] = '{0, 1, 2, 3, 10, 18, 19, 20, 60, 97, 98, 99, 129, 130, 131, 200};

    if (!$test$plusargs("params=")) $fatal(1, "+params=FILE is needed");

    // the supplies rise with pd high, as the datasheet asks
    #1 pd = 1'b1;

    // normal wake-up, pd released in the low phase, a DC input
    u = 0.2;
    power_down(4);
    release_pd(0.7 * Period);
    wait_edges(FullSequence);
    code_mask = '0;
    repeat (64) begin
      @(negedge clk);
      code_mask[code] = 1'b1;
    end
    codes_seen = $countones(code_mask);
    if (codes_seen < 2) fail("codes_move", $sformatf("%0d code values after valid", codes_seen));

    // released in the high phase, where the clears release before the gated clock rises, so the
    // short first pulse counts
    power_down(3);
    release_pd(0.25 * Period);
    wait_edges(FullSequence);

    // a pd pulse in every state of the sequence, short and long, then a whole sequence
    foreach (pulse_edges[i]) begin
      power_down(3);
      release_pd(0.6 * Period);
      if (pulse_edges[i] > 0) wait_edges(pulse_edges[i]);
      #((i % 2 ? 0.6 : 0.1) * Period);
      pulse_pd(i % 2 ? 3 * Period : 1.5);
      pd = 1'b0;
      wait_edges(FullSequence);
    end

    // trim measurement mode, set in power-down as the production procedure does
    power_down(3);
    #(0.25 * Period);
    u = 0.1;
    tmode = 1'b1;
    repeat (2) @(negedge clk);
    release_pd(0.7 * Period);
    wait_edges(FullSequence + 40);
    #(0.25 * Period) tmode = 1'b0;
    repeat (40) @(negedge clk);
    power_down(3);

    foreach (check_names[i])
      if (check_fails[i] > 0) $display("failed check %s: %0d times", check_names[i], check_fails[i]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
