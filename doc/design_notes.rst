Design notes
============

Loop coefficients
-----------------

The prototype has NTF(z) = (1 - z^-1)^2, so its sampled loop response is h[n] = n + 1. The
NRZ DAC pulse runs from d to 1 + d periods after the sampling edge, and matching the sampled pulse
responses of c1/(sT) + c2/(sT)^2 plus a direct path k0 gives c2 = 1, c1 = 3/2 + d and
k0 = 2 - c1 (1 - d) - c2 (1 - d)^2 / 2. With d = 1/2 the weights are c1 = 2, c2 = 1 and k0 = 7/8.
The filter is built as x1 = (u - v)/(s tau1) with tau1 = T, x2 = x1/(s tau2) with tau2 = 2T, and
q = 2 x1 + 2 x2 - k0 v. The summing network halves each side (Ra = Rb = 8 kohm), so the
thresholds at the summing node are a quarter of those on q.

``scripts/loop_fit.py`` refits a1, a2 and k0 from measured time constants, OTA lags, the summing
node's pole and the DAC delay, and turns them into Ra, Rb, a threshold scale and the dac0 unit
current at a fixed node resistance of 4 kohm. Because the summing network is passive, a1 + a2
fixes the threshold scale.

Design failures
---------------

Each entry gives what was seen, its cause and the fix.

Trim bench read integ1's RC 9% high
   The first trim runs put 5.47 ns on integ1 at code 0, where 10 kohm and 500 fF give 5.0 ns,
   while integ2 read true. The bench drove one DAC unit with t and tb both low, so both of its
   PMOS steering switches were on and shorted the virtual grounds through the parked unit. The
   bench now drives complementary bits, and code 0 reads 5.03 ns.

Integrator common mode latched in reset
   With the outputs shorted to the virtual grounds, a low output common mode turned the input pair
   off and held it there, at slow and at fast. A small replica of the input pair now sets the fixed
   part of the first-stage loads, which removes the latch state.

Common-mode loop unstable before the differential loop closed
   The tail's output conductance, fed back through the integrating capacitors, is positive
   common-mode feedback. In integ2 its gain reached about 1.3. The tail now has L = 4 um, and the
   same replica sets the fixed loads.

Bias coupling between the two OTA stages
   Sharing one bias node between the tail and the second-stage loads coupled the two common-mode
   loops and gave a resonance near 3 MHz. The second-stage loads have their own bias branch.

Unequal constant-gm branches
   The start-up node did not pull fully low and leaked 2 uA into one branch of the core (8.0 against
   5.8 uA). A stronger pull-down mirror and a longer start-up device fixed it.

Slow bias settling
   Long-channel fast-charge sources, about 160 um^2 of gate, sat on the core's bias lines and the
   core took about 500 ns to settle. They are short-channel now. A preset of the replica's gate line
   from the constant-gm current did not track vref/R and was off by up to 25% over corners, so fast
   charge now raises the replica amplifier's tail current instead. The dbn line, charged through a
   four-unit diode, took about 130 ns per time constant and now has an eight-unit generator and a
   preset from the core.

Ladder sink above its source
   The uncascoded NMOS sink drew 9% more than the PMOS source because its drain sits high. Its
   width was cut from 8.75 um to 8.0 um.

Wide single-finger devices
   The kit's PSP model gave threshold shifts of about 50 mV for a 24 um single-finger device and
   wrong currents above 47 um. Every device keeps W/ng at about 8 um or less.

DC bench drove half the input
   The first dc run tracked 0.25 FS at dcin = 0.5. The deck scaled dcin by 0.2 V a side, which is a
   quarter of full scale in all (0.8 V differential). The loop itself balanced exactly at that
   input. The deck now applies 0.4 V times dcin to each side.

Comparator kickback against the loop
   With a clocked tail, the pair sources float up to about 0.25 V during reset and pull qp, qn and
   the ladder taps down by about 0.26 V at each rising clock edge, mostly in common mode. Moving the
   clock switches above the pairs kept the sources on vssa and cut the kickback to about 15 mV in a
   single-comparator test. In the loop it did harm: the pairs sat in triode during reset and loaded
   the summing node, the sine run at typical swung x1 to 1.18 FS and x2 to 1.08 FS in a limit cycle
   over every code and gave 47.2 dB, and the offset sigma rose from 9.5 to 16 mV in a 30-seed run.
   A 1.2 us run of the loop with the clocked-tail comparator kept x1 under 0.33 FS and x2 under
   0.65 FS, so the clocked tail is back. Its offset sigma of 9.5 mV is still above the 8 mV target.

Comparator decision time at slow
   Minimum-length devices are much weaker at ss and -40 C because of the short-channel threshold rise
   (0.525 V at L = 0.13 um against 0.36 V at 0.5 um). L = 0.3 um on the latch NMOS brought the
   decision to 0.49 ns at 5 mV in a single-comparator run at slow. That run used the version with the
   clock switches above the pairs; the clocked-tail version's decision time at slow has not been run.

Output latch hysteresis
   With the StrongARM outputs on the upper NMOS of the NAND latch, the load depended on the stored
   state and decisions stuck. The outputs now drive the lower NMOS.

Timestep too small with loose tolerances
   With reltol = 1e-3 the wake run at typical and the dc runs at slow and fast stopped with
   "timestep too small" on the supply or reference node, some a few hundred cycles in. reltol is
   back at 1e-4. trtol = 20 stays, because it cut the transient's timepoints by a quarter at the same
   power figure (1.5946 against 1.5970 mW on a 32-cycle run).

Operating point at slow
   At slow the operating point of oriel_core failed through gmin and source stepping, and
   ngspice's transient fallback stopped with every node at NaN. It converged by gmin stepping once
   the integrators were out of reset at the operating point and every node had 1 Tohm to ground.
   In reset each integrator's outputs drive its own virtual grounds, and at -40 C a second state
   with the outputs near 0 V and the input pair off exists. The core rig therefore asserts the
   reset at 1 ns, after the operating point, and holds it until the release as before. The
   plates of switched-off trim capacitors have no DC path, so the rigs keep the 1 Tohm shunt
   (1e11 in the trim and mismatch decks, where 1e12 was not enough).

Power-down current over the limit
   The pd run at fast and 85 C drew 13.6 uA, 7.6 uA of it in integ1 and 4.2 uA in integ2. In
   power-down the first-stage outputs and the load mirror's gate floated to levels that left the
   second stage half on (3.18 uA in each second-stage PMOS of integ1). Both integrators now have
   an enable input, driven by bias_en, with PMOS pull-ups on the first-stage outputs and NMOS
   pull-downs on the load mirror's gate and the bias input. The pd run at fast then drew 3.46 uA
   (integ1 1.30, integ2 0.65, bias 0.44 and vddd 0.70 uA, from a copy of the deck with a supply
   source per block).

Bias start-up too slow when hot
   With both integrators, the summing network and both DACs on its lines, the DAC unit current
   settled last, in 477 ns at slow and 594 ns at ss, 1.08 V and 85 C with wcs passives, which left
   the 96-cycle settle count a margin of only 1.06. The 6 um / 3 um replica pair passed only about
   34 uA of the fast-charge boost, so dbp slewed for about 300 ns, and the eight-unit dbn generator
   settled with a 100 ns time constant. A 12 um / 3 um replica pair on the same 20 uA tail and a
   twelve-unit dbn generator bring it to 377 ns at slow and 462 ns at that crossing, and the bias
   draws 23 uA more (158 uA at typical). The settle count stays at 96 cycles.

Integrators latched in reset in the trim runs
   With the shunted operating point, the trim run at -40 C read its ramp the wrong way with the
   outputs at 0.03 V, the second stable state of the reset described above. The trim deck sets an
   initial condition of 0.6 V on the outputs and virtual grounds, because a nodeset is lost in gmin
   stepping, and the trim bench fails on any transient fallback.

Input-referred offset of integ1 over its target
   The 40-sample run at typical gives 1.90 mV sigma against the 1.5 mV target. Each 32 um / 0.4 um
   input device contributes 1.09 mV alone at the kit's matching constant, and the 2.4 um^2 loads
   add about 0.4 mV each. A trial with a 64 um / 0.4 um pair and loads of twice the width and length
   read 1.30 mV over 40 samples, at 27 fF more on each virtual ground and an output common mode
   moved to 0.55 V, which needs the replica and the CMFB retuned and the layout redrawn. The row
   stays open (signoff/pending).

Gate metal too close in the drawn integ1
   The first layout had 144 KLayout M2.b errors. With ``conn_gates`` and gate vias, Magic's
   generator puts a metal2 bar over the gate strap 0.1 um from the source and drain metal2. The
   script draws the devices with ``viagate 0`` and takes each gate up on a metal1 riser to one via1.

Coupling between the drawn virtual grounds
   The first extraction gave 157 MHz of loop bandwidth at slow. The interleaved capacitor array ran
   metal4 lines of vgp and vgn side by side, 120 fF between them and about 290 fF on each. The array
   is now two mirrored halves with a metal5 plate per net and 1.2 um between the vgp and vgn metal4,
   about 90 fF, and the extracted loop reads 230 MHz at slow.

Phase margin lost on the extracted outputs
   The extracted OTA read 58 to 59 deg at fast, from 45 to 90 fF of wiring on dn, dp, op and on.
   The zero resistors grew from 2.06 um to 2.8 um long, and the margin is 65 deg at fast.

One trim code for two integrators after drawing
   With the drawn integ1 at C0 = 27 units, typical picked code 3 and tau2 missed by -10.8%. The
   array adds about 57 fF from the virtual ground to the output, so tau1 read about 9% high at
   every code while integ2 did not. C0 is 24 units of 3.48 um, and both time constants are within
   2.6% after trim at every corner.

Reference pin and the timestep
   With reltol = 1e-3 runs stopped with "timestep too small" at vref, the dc run at slow at
   457.723 ns whatever the integration method or Newton iteration limit, and the wake run at slow
   at 130.103 ns. The 100 pF decoupling capacitor sat directly on the pin in the rigs. Once a step is
   cut, that capacitor's companion conductance grows far above every other entry, and the step
   never recovers. The rigs now place it behind 2 ohm of package resistance with 2 pF of pad
   capacitance on the pin, and the wake run at slow passed 300 ns. The whole wake run at slow still
   stopped at 489 ns, so the cause is not fully found.

Loop refit
   The loop parameters were measured at typical and refitted with ``make refit``:

   ==========================================  =========  ==========================================
   Input                                       Value      Run
   ==========================================  =========  ==========================================
   integ1 time constant from the output ramp    6.799 ns   trim bench, typ, code 7
   integ2 time constant from the output ramp    13.234 ns  trim bench, typ, code 7
   integ1 lag, 1/(2 pi UGB)                     0.479 ns   ota1_loop, typ, 332.5 MHz
   integ2 lag, 1/(2 pi UGB)                     0.864 ns   ota2_loop, typ, 184.1 MHz
   summing node pole                            1.064 ns   loop_params, typ
   loop delay, sampling edge to DAC current     3.455 ns   loop_params, typ
   ==========================================  =========  ==========================================

   The fit gives a1 = 2.626, a2 = 2.311 and k0 = 1.555, with the sampled response within 0.05 of
   h[n] = n + 1 for n = 1 to 12. At a 4 kohm node this is Ra = 7.52 kohm, Rb = 8.55 kohm,
   thresholds at 0.81 of their first values (ladder segments of 2.31 kohm) and a dac0 unit of
   4.5 uA. The loop parameters were measured with the comparator whose clock switches sat above
   the input pairs, which loads the summing node more than the clocked-tail comparator now in
   place.

   loop_params was run again at typical with the clocked-tail comparator. It gave a node pole of
   0.542 ns and a loop delay of 3.363 ns, and the fit then gives a1 = 2.543, a2 = 2.304 and
   k0 = 1.277 (residual 0.003): Ra = 7.62 kohm, Rb = 8.42 kohm, thresholds at 0.825 and a dac0 unit
   of 3.76 uA. These values are not applied yet. The sine run at typical met its row with the first
   fit in place, and the second set waits for the model, which can compare both over 16384 codes.

Simulation cost
   oriel_core holds 535 MOS devices: integ1 60, integ2 54, bias 50, dac 56, dac0 56, ladder 2,
   seven comparators 133, seven retiming latches 112 (four kit NAND2 each) and clkgen 12. That is
   over the 500 planned. On 32-cycle runs of the sine deck at typical, the transient took 2.45 CPU-s
   per clock at reltol = 1e-3, 2.05 with trtol = 20 added, and 3.5 at reltol = 1e-4 with trtol = 20,
   about 80 timepoints a clock at 4 Newton iterations each and 7.7 ms per iteration. The 64-cycle run
   at slow that the plan asks for has not been run. In the signoff run of commit dcfe51b the sine
   deck (1090 clocks at typical) took 66 minutes, 3.6 s per clock, and the wake deck at fast (oriel
   with the logic as kit cells, 336 clocks) took 55 minutes, 9.9 s per clock. That run's spec check
   took 4631 s, so CI takes about 80 minutes on 8 cores, over the 30 minutes aimed at. The 1.5 CPU-s
   per clock target is not met. Fewer devices (dac0 without cascodes, a smaller retiming latch) are
   the next step.
