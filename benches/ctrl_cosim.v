`timescale 1ns/1ps

// The synthesised sequencer with one port a bit, as the wake deck's d_cosim instance sees it.
// ngspice starts every d_cosim output at 0, so the outputs that are high in power-down leave
// inverted and a kit inverter in the deck restores them.
module ctrl_cosim (
  input  clk, pd, tmode, t1, t2, t3, t4, t5, t6, t7,
  output bias_en, fast_charge, dac_en_n, rst1_n, rst2_n, valid, code0, code1, code2
);

  logic dac_en, rst1, rst2;

  assign dac_en_n = ~dac_en;
  assign rst1_n   = ~rst1;
  assign rst2_n   = ~rst2;

  oriel_ctrl ctrl (
    .clk(clk), .pd(pd), .tmode(tmode), .therm({t7, t6, t5, t4, t3, t2, t1}),
    .bias_en(bias_en), .fast_charge(fast_charge), .dac_en(dac_en), .rst1(rst1), .rst2(rst2),
    .valid(valid), .code({code2, code1, code0})
  );

endmodule
