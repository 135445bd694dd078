`timescale 1ns/1ps

module reset_tb;

  localparam real Period = 6.25;
  localparam real GateDelay = 0.03;
  localparam int ValidEdge = 130;
  localparam int RandomStates = 32;
  localparam int EarlyEdges = 96;

  logic       clk = 1'b0;
  logic       tmode;
  logic [6:0] therm;
  logic [6:0] lfsr = 7'h5a;

  always #(Period / 2) clk = ~clk;

  // retimed bits change after the falling edge, as the flash gives them
  always @(negedge clk) begin
    lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    therm <= #0.4 (7'h7f >> (3'd7 - lfsr[2:0]));
  end

  // pd high while the supplies rise (high) and pd low from the start (low)
  logic pd_high, pd_low;
  logic ck_high, ck_low;
  logic [8:0] out_high, out_low;

  assign #GateDelay ck_high = clk & ~pd_high;
  assign #GateDelay ck_low = clk & ~pd_low;

  oriel_ctrl ctrl_high (
    .clk(ck_high), .pd(pd_high), .tmode, .therm,
    .bias_en(out_high[0]), .fast_charge(out_high[1]), .dac_en(out_high[2]), .rst1(out_high[3]),
    .rst2(out_high[4]), .valid(out_high[5]), .code(out_high[8:6])
  );

  oriel_ctrl ctrl_low (
    .clk(ck_low), .pd(pd_low), .tmode, .therm,
    .bias_en(out_low[0]), .fast_charge(out_low[1]), .dac_en(out_low[2]), .rst1(out_low[3]),
    .rst2(out_low[4]), .valid(out_low[5]), .code(out_low[8:6])
  );

  string output_names[9] = '{
    "bias_en", "fast_charge", "dac_en", "rst1", "rst2", "valid", "code[0]", "code[1]", "code[2]"
  };

  // unknowns are counted only once the instance has had its pd pulse
  logic armed_high = 1'b0, armed_low = 1'b0;
  int unknowns = 0;
  int printed = 0;
  int unknown_cycles_before_pulse = 0;

  task automatic count_unknowns(string which, logic [8:0] outputs);
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        if (printed < 20) begin
          $display("UNKNOWN %s.%s = %b at %0.3f ns", which, output_names[i], outputs[i], $realtime);
          printed++;
        end
      end
  endtask

  task automatic check_all();
    if (armed_high) count_unknowns("pd_high", out_high);
    if (armed_low) count_unknowns("pd_low", out_low);
  endtask

  always @(negedge clk) begin
    check_all();
    if (!armed_low && (^out_low === 1'bx)) unknown_cycles_before_pulse++;
  end

  // every output straight after each pd and tmode change
  always @(pd_high or pd_low or tmode) begin
    #0.01;
    check_all();
  end

`ifndef GATES
  // flops power up at random in silicon, so give a set of RTL instances random states with pd low
  logic [RandomStates-1:0] valid_random, rst1_random;
  logic ck_random;
  int edges_random = 0;
  int early_valid = 0, early_release = 0;
  integer seed = 2027;

  assign #GateDelay ck_random = clk;

  for (genvar i = 0; i < RandomStates; i++) begin : random_state
    logic [5:0] unused;
    logic [2:0] code;

    oriel_ctrl ctrl (
      .clk(ck_random), .pd(1'b0), .tmode(1'b0), .therm, .bias_en(unused[0]),
      .fast_charge(unused[1]), .dac_en(unused[2]), .rst1(rst1_random[i]), .rst2(unused[3]),
      .valid(valid_random[i]), .code
    );

    initial begin
      ctrl.sync_first = $random(seed);
      ctrl.sync_run = $random(seed);
      ctrl.count = $random(seed);
      ctrl.valid = $random(seed);
      ctrl.code = $random(seed);
    end
  end

  always @(posedge ck_random) edges_random <= edges_random + 1;

  initial begin
    static logic [RandomStates-1:0] seen_valid = '0, seen_release = '0;
    repeat (EarlyEdges) begin
      @(negedge clk);
      seen_valid |= valid_random;
      seen_release |= ~rst1_random;
    end
    early_valid = $countones(seen_valid);
    early_release = $countones(seen_release);
  end
`endif

  initial begin
    // power-up: pd_high comes up high, pd_low is low from the start
    tmode = 1'b0;
    #1 pd_high = 1'b1;
    pd_low = 1'b0;
    armed_high = 1'b1;

    // the datasheet's 100 ns of pd after the supplies, then a wake-up in each mode
    #100;
    @(posedge clk) #(0.6 * Period) pd_high = 1'b0;
    repeat (ValidEdge + 20) @(negedge clk);
    #1 tmode = 1'b1;
    repeat (40) @(negedge clk);
    #1 tmode = 1'b0;

    // pd_low gets its pd pulse only now, while pd_high sees a short pulse in the high phase
    @(posedge clk) #(0.2 * Period) begin
      pd_low = 1'b1;
      pd_high = 1'b1;
    end
    armed_low = 1'b1;
    #2 pd_high = 1'b0;
    #100 pd_low = 1'b0;
    repeat (ValidEdge + 20) @(negedge clk);
    #1 tmode = 1'b1;
    repeat (40) @(negedge clk);

`ifndef GATES
    $display("random power-up states with pd low: within %0d cycles valid rose in %0d of %0d and integ1 left reset in %0d",
             EarlyEdges, early_valid, RandomStates, early_release);
`endif
    $display("pd low at power-up: some output unknown in %0d cycles before the pd pulse", unknown_cycles_before_pulse);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
