# oriel-loop

oriel-loop is a second-order continuous-time delta-sigma ADC macro for the IHP SG13G2 process. It
samples at 160 MHz with a 3-bit flash quantizer and converts a 5 MHz band at an oversampling ratio
of 16 for the line-side receiver of access chips. Between bursts it powers down to leakage and it
wakes on a fixed count of clock cycles. Its RC time constants are trimmed in production through a
4-bit capacitor code.

The loop filter is a CIFF chain of two active-RC integrators, mapped from the discrete-time
prototype with NTF (1 - z^-1)^2. The quantizer gets half a clock to decide, the feedback DACs
switch on the falling clock edge, and a direct DAC into the quantizer's summing node restores the
prototype's sampled loop response (excess-loop-delay compensation).

```
 inp/inn --R1--+--[integ1]--x1--+--R2--[integ2]--x2--+
               |                |                    |
        dac (7 units)        Ra 8k                Rb 8k
               ^                +--------+-----------+
               |                         | q (summing node) <-- dac0 (7 units, direct path)
               |                 [flash: ladder + 7 comparators]
               |                         | thermometer, clk rise
               +------ retiming, clk fall ----------+----> oriel_ctrl encoder --> code[2:0]
 vref --> [bias: constant-gm, start-up, replica loop] --> OTA, ladder and DAC bias
 clk  --> [clkgen: NAND with pd_n] --> comparators, retiming, oriel_ctrl (sequencer, valid)
```

## Results

RESULTS_TABLE

## Commands

The sign-off tool `signoff` must be installed on the machine, with ngspice, xschem, Yosys, Icarus
Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the logic, then runs the main job: the sine bench at the typical corner, which prints SNDR and power |
| `make test` | builds everything, runs the unit tests and `signoff run signoff/oriel.toml` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `spice/` | hand-written levels above the leaves (`flash`, `oriel_core`, `oriel`) |
| `rtl/` | the control logic `oriel_ctrl` in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | measurement code, the trim search, the loop refit and the logic's netlist writer |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design notes and the design review |
| `tests/` | unit tests of the measurement code |
