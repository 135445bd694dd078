`timescale 1ns / 1ps

module oriel_ctrl #(
    parameter int unsigned FastCycles   = 16,
    parameter int unsigned SettleCycles = 96,
    parameter int unsigned ValidCycles  = 32
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       tmode,
    input  logic [6:0] therm,
    output logic       bias_en,
    output logic       fast_charge,
    output logic       dac_en,
    output logic       rst1,
    output logic       rst2,
    output logic       valid,
    output logic [2:0] code
);

  localparam int unsigned LastCount  = SettleCycles + ValidCycles - 1;
  localparam int unsigned CountWidth = $clog2(LastCount + 1);

  logic                  pd_n;
  logic                  sync_first;
  logic                  sync_run;
  logic [CountWidth-1:0] count;
  logic                  settled;

  // one inverter serves every asynchronous clear
  assign pd_n = ~pd;

  // pd synchroniser; its first stage absorbs a short clock pulse after release
  always_ff @(posedge clk or negedge pd_n) begin
    if (!pd_n) begin
      sync_first <= 1'b0;
      sync_run   <= 1'b0;
    end else begin
      sync_first <= pd_n;
      sync_run   <= sync_first;
    end
  end

  // wake-up count, saturating
  always_ff @(posedge clk or negedge pd_n) begin
    if (!pd_n) begin
      count <= '0;
    end else if (sync_run && count != CountWidth'(LastCount)) begin
      count <= count + 1'b1;
    end
  end

  // valid is registered, so it rises ValidCycles after the reset release
  always_ff @(posedge clk or negedge pd_n) begin
    if (!pd_n) begin
      valid <= 1'b0;
    end else begin
      valid <= count == CountWidth'(LastCount);
    end
  end

  // Decoded straight from the count, which saturates and only ever rises, so these
  // compares change once and do not glitch for the counts used here (16 and 96).
  assign fast_charge = sync_run && count < CountWidth'(FastCycles);
  assign settled     = count >= CountWidth'(SettleCycles);

  assign bias_en = sync_run;
  assign rst1    = ~settled;
  assign rst2    = ~settled | tmode;
  assign dac_en  = ~tmode;

  // thermometer to binary by counting ones, so a bubble costs one level at most
  logic [1:0] ones_low, ones_high;
  logic [2:0] ones;

  assign ones_low  = therm[0] + therm[1] + therm[2];
  assign ones_high = therm[3] + therm[4] + therm[5];
  assign ones      = ones_low + ones_high + therm[6];

  always_ff @(posedge clk or negedge pd_n) begin
    if (!pd_n) begin
      code <= '0;
    end else begin
      code <= ones;
    end
  end

endmodule
