`timescale 1ns/1ps

module model_tb;

  localparam real PI = 3.141592653589793;
  localparam real FULL_SCALE = 0.8;
  localparam int SETTLE = 32;
  localparam int RESET_CLOCKS = 4;

  logic clk = 1'b0;
  logic tmode = 1'b0;
  logic rst1 = 1'b1;
  logic rst2 = 1'b1;
  logic dac_en = 1'b1;
  real u = 0.0;
  logic [6:0] therm;
  real x1, x2;

  oriel_model loop (.*);

  // stimulus
  int codes, burst_codes, bin, handle;
  real amplitude, burst_amplitude, level_dbfs, dc, frequency, half_period, start, phase;
  real x1_peak, x2_peak;
  logic sine;
  logic recording = 1'b0;
  string out;

  initial begin
    if (!$value$plusargs("codes=%d", codes) || codes < 1) $fatal(1, "model_tb: no +codes=N");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: no +out=FILE");
    sine = $value$plusargs("amplitude_dbfs=%f", level_dbfs);
    if (sine) begin
      if (!$value$plusargs("bin=%d", bin) || bin < 1) $fatal(1, "model_tb: a sine needs +bin=B");
      amplitude = FULL_SCALE * 10.0 ** (level_dbfs / 20.0);
      if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    end else if (!$value$plusargs("dc=%f", dc)) begin
      $fatal(1, "model_tb: give +amplitude_dbfs=A +bin=B or +dc=D");
    end
    // an optional burst at another level over the first recorded codes, for overload recovery
    burst_codes = 0;
    burst_amplitude = amplitude;
    if ($value$plusargs("burst_dbfs=%f", level_dbfs)) begin
      burst_amplitude = FULL_SCALE * 10.0 ** (level_dbfs / 20.0);
      if (!$value$plusargs("burst_codes=%d", burst_codes)) $fatal(1, "model_tb: +burst_dbfs needs +burst_codes=N");
    end
    handle = $fopen(out, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", out);

    wait (loop.ready);
    frequency = bin / (codes * loop.period);
    start = (RESET_CLOCKS + SETTLE) * loop.period;
  end

  // the input is refreshed eight times a clock, half a refresh away from the edges so that no refresh
  // races the model's samples at the edge
  real refresh_at, now;
  initial begin
    wait (loop.ready);
    refresh_at = loop.period / 16;
    forever begin
      now = $realtime;
      #(refresh_at * 1e9 - now);
      if (!sine) u = dc * FULL_SCALE;
      else if (refresh_at < start + burst_codes * loop.period) u = burst_amplitude * $sin(2 * PI * frequency * (refresh_at - start) + phase);
      else u = amplitude * $sin(2 * PI * frequency * (refresh_at - start) + phase);
      if (recording && (x1 > x1_peak || -x1 > x1_peak)) x1_peak = x1 < 0 ? -x1 : x1;
      if (recording && (x2 > x2_peak || -x2 > x2_peak)) x2_peak = x2 < 0 ? -x2 : x2;
      refresh_at += loop.period / 8;
    end
  end

  initial begin
    wait (loop.ready);
    half_period = loop.period * 0.5e9;
    forever #(half_period) clk = ~clk;
  end

  // codes as registered on the rising edge: the bits retimed after the edge before
  initial begin
    x1_peak = 0.0;
    x2_peak = 0.0;
    wait (loop.ready);
    repeat (RESET_CLOCKS) @(posedge clk);
    rst1 = 1'b0;
    rst2 = 1'b0;
    for (int n = 0; n < SETTLE + codes; n++) begin
      @(posedge clk);
      recording = n >= SETTLE;
      if (recording) $fdisplay(handle, "%0d", $countones(therm));
    end
    $fclose(handle);
    $display("x1_peak_v = %.6f", x1_peak);
    $display("x2_peak_v = %.6f", x2_peak);
    $finish;
  end

endmodule
