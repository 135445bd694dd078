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

Every figure below is from transistor-level schematics with estimated wire loads. None is from
an extracted layout yet, and the real-number model is not built yet, so the binding SNDR rows are
open. The runs are the `signoff run` of commit dcfe51b (corners typ, slow and fast), except where a
row names another run.

| Figure | typ | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| SNDR, -6 dBFS, 1024 codes, Hann | 55.5 dB | | | at least 55 dB at typ | sine |
| total power, supplies and reference | 1.62 mW | | | at most 6 mW at typ | sine |
| x1 and x2 peaks | 0.32 and 0.70 FS | | | | sine |
| mean-code error at -0.5 and +0.5 FS | 0.00% | 0.00% | 0.45% | within 1% | dc |
| wake-up to valid | 0.806 us | 0.806 us | 0.805 us | at most 1.5 us | wake |
| mean of 64 codes after valid, zero input | 0.00% | 0.00% | 0.00% | within 2% | wake |
| mean of 64 codes from the pins at +0.5 FS | 0.00% | 0.00% | 0.00% | within 2% (own row) | wake |
| power-down current, clock running | | | 13.6 uA | at most 10 uA at fast | pd, open |
| RC error after trim at 27 C, integ1 and integ2 | 1.48%, 1.12% | -0.18%, -0.57% | 0.45%, 0.20% | within 5% | trim |
| trim code | 7 | 1 | 14 | | trim |
| OTA1 loop UGB and phase margin | 332 MHz, 64.9 deg | 266 MHz, 65.5 deg | 408 MHz, 65.4 deg | 210 MHz, 55 deg, extracted | ota1_loop |
| OTA1 common-mode loop phase margin | 67.7 deg | 68.6 deg | 66.0 deg | 55 deg | ota1_loop |
| OTA2 loop phase margin, common mode | 74.6, 65.7 deg | 73.6, 66.2 deg | 75.4, 64.6 deg | 55 deg | ota2_loop |
| replica loop phase margin | 74.3 deg | 72.1 deg | 75.8 deg | 55 deg | replica_loop |
| bias and DAC start-up to 1% | 429 ns | 458 ns | 424 ns | at most 500 ns | bias_start |

The wake rows at typ and slow did not run in that run, because the operating point in power-down
failed. With a 1 Tohm path from every node to ground in the wake and pd benches, the wake bench was
run again at typ and slow with `signoff sim` on commit 7e1f1c3, and those two columns come from
that run.

The control logic `oriel_ctrl` maps to 59 kit cells with Yosys (`make logic`), against a plan of at
most 60. The datasheet is `doc/datasheet.rst`, the design failures and the loop refit are in
`doc/design_notes.rst`, and the review findings with the runs that cover them are in
`doc/design_review.rst`.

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
