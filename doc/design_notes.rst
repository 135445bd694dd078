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
node's time constant and the loop delay, and turns them into Ra, Rb, a threshold scale, the ladder
segment and the dac0 unit current at a fixed node resistance of 4 kohm. Because the summing network
is passive, a1 + a2 fixes the threshold scale. The node's time constant and the loop delay are
measured in the closed loop of transistors (loop_params), and the integrators' time constants and
lags come from the trim and OTA loop benches at the same corner and trim code.

The flash's effective gain is measured in the closed loop as well (flash). The summing node is read
0.1 ns before ck starts to rise and carried to the edge along its slope over the 0.2 ns before.
Each comparator's threshold is the boundary between the node voltages that it decided low and those
that it decided high. The gain is the inverse slope of a straight line fitted to the seven
thresholds against their ideal values, so 1.0 is an ideal quantizer. The row flash_gain gates it
at 0.8 to 1.2 at every corner.

Production trim measurement
---------------------------

``scripts/trim.py`` is the measurement that production runs, simulated on the whole macro by the
trim_procedure bench (outside CI). In tmode the sequencer holds the DACs off and integ2 in reset,
clkgen holds the retiming latches closed, and x1 appears on atp and atn. The macro is released from
power-down at 27 C and 1.2 V, integ1 leaves reset at the 98th rising edge, and the bus is sampled in
the middle of the cycles after edges 101 to 104 with 2 pF on each pin. The ramp is taken with
+60 mV and -60 mV at the input, so integ1's offset cancels, and at codes 3 and 12. The bus time
constant is RC plus a lag of the OTA and the bus (0.35 ns at typical, about -0.2 ns at slow and
0.55 ns at fast at 27 C and 1.2 V), so the difference of the two codes gives R times the difference
of the bank's capacitance. From code 3 to 12 the lag changes by -0.002 ns, 0.026 ns and 0.003 ns at
typ, slow and fast, which reads R 1.3% high at slow.

The capacitance at each code is the typical one of integ1's extracted bank (trim_bank bench, table
in ``scripts/trim_bank_typ.txt``), not the bank law. The bank is 24 + code cmim units of 18.72 fF,
and the layout adds 41 to 54 fF of wiring that depends on the code, which the schematic estimates
as 48 fF from each plate to its virtual ground. The bottom-plate lines of the
bits couple to each other (18.0 fF between bp1 and bp3, 5.8 to 7.0 fF between neighbouring bits of
the n half), to the virtual grounds while their bit is off and to the plates while it is on. So the
steps between codes run from 10.9 fF (13 to 14) to 26.7 fF (11 to 12), and the halves differ by up
to 20.6 fF (code 5), partly because the n half's bit-2 line has 10.6 fF to on where the p half's
has 2.2 fF to op. The search's RC at 27 C divided by the corner's own table is the same within
0.11% at every code it ran, so the running OTA adds no capacitance that depends on the code.
The figures come from the trim_bank runs of commit 34d2c84, the extraction of integ1 in them, and
the trim_procedure and trim runs that the datasheet names (production trim procedure).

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

Flash benches on ideal sources
   The flash bench drove the summing node from controlled sources through 100 ohm without dac0, and
   the loop-parameter bench held the integrators' virtual grounds with ideal sources and timed the
   DAC from clk. Neither saw the integrators' output impedance, dac0's switching or the kickback of
   the loop in operation. Both now run the closed loop of transistors with the core rig's supplies,
   reset and trim code: flash with one period of a 0.75 FS sine over 40 clocks, loop_params with a
   ramp from -0.5 to +0.5 FS over 64 clocks and ammeters in both DAC outputs. The loop is closed
   because dac0 alone feeds back k0 = 1.26 steps for each step, so with the DAC open the node swings
   between its extremes every clock instead of sweeping the thresholds. Over 40 clocks the median
   interval in which a threshold is found is 8 to 28 mV, and the gain agrees with an 80-clock run
   of the same design to within 2.5% at every corner. A line weighted by those intervals moved by up
   to 11% between runs of nearly the same design, so the fit is unweighted.

Summing node and references at different common modes during the decision
   The first cut's flash, run in the loop at typical (flash, typ, the first cut's ladder, sumnet,
   dac0 and comparator), put the outer thresholds at 1.63 and 1.71 times their design values and
   read a gain of 0.637. From 100 to 300 ps after ck rose the summing node sat at 0.345 V, while the
   reference pairs of comparators 1 to 3 and 5 to 7 sat at 0.38 to 0.45 V and the middle
   comparator's at 0.60 V. The clocked tails pull qp and qn down by about 0.3 V at each rising edge,
   and the reset pushes them up by 0.15 to 0.25 V at each falling edge. The node takes this charge
   from seven gates through 4 kohm, while each tap took it from two gates through 2.3 to 6.9 kohm of
   string and the middle comparator's gates sat on the vref pin. Both pairs were near weak inversion
   during the decision, so a few tens of millivolts between their common modes changed the ratio
   of their transconductances, and with it every threshold. Each reference now sits behind a series
   rppd that brings its resistance to the string or to vref up to 14 kohm, with 10 fF on the gate
   side, which is the node's 4 kohm and capacitance for each pair of its seven gates. The middle
   comparator takes its own isolated copy of vref (t0). With that alone the reference pairs decided
   within 2 mV of the node's common mode at typical and the gain read 0.886, but 10 mV above it at
   slow and 30 mV below it at fast, where the gain read 0.788 and 1.144 (flash, 40 clocks, first cut
   comparator and first refit; 0.904, 0.780 and 1.170 over 80 clocks). The two networks do not track
   over corners while the kick drives the pairs that far down. With the comparator's kickback capacitors
   from each input gate to ck the node stays at 0.49 to 0.58 V during the decision, the pairs
   decide within 3.2 mV of it at every corner, and the gain reads 0.986 at slow, 0.979 at typical
   and 1.003 at fast (flash, 40 clocks, after the third refit).

Comparator kickback against the loop
   With a clocked tail the pair sources float up to about 0.46 V while ck is low and the channels
   vanish. At the rising edge the tail pulls the sources to ground and the channels draw their charge
   from the gates, so qp and qn fell to 0.31 V during the decision while the ladder taps sat at 0.39
   to 0.46 V and vref at 0.60 V (10-clock runs of the flash at typical). The signal pairs then
   decided with less overdrive than the reference pairs, which scaled every threshold. Clock switches
   above the pairs kept the sources on vssa but left the pairs in triode during reset, loaded the
   summing node and drove the loop into a limit cycle (47.2 dB at typical), so the clocked tail
   stays. A 6 fF cap_cmim from each input gate to ck now returns the channel charge on the same
   edge. The summing node sits at 0.525 V and the taps at 0.54 to 0.55 V at typical, and 0.566 V
   against 0.57 to 0.58 V at slow. The pairs went from 10 um / 0.22 um to 6 um / 0.4 um, because the
   node's capacitance with ck low follows the pairs' width, so the node's pole with ck low rose by
   17% (0.435 to 0.511 ns without dac0) rather than by the 32% that the capacitors cost on the old
   pairs. The capacitors add 168 fF on ck.


Comparator decision time at slow
   Minimum-length devices are much weaker at ss and -40 C because of the short-channel threshold rise
   (0.525 V at L = 0.13 um against 0.36 V at 0.5 um), so the latch NMOS have L = 0.3 um. The
   clocked-tail comparator still took 0.475 ns to raise q and 0.590 ns to lower it at 5 mV and slow,
   because the pairs decided at 0.40 V and q fell only after qb had risen through the second NAND.
   With the kickback capacitors the pairs decide near 0.57 V, and small inverters on ol and or drive
   NMOS pull-downs on q and qb, so q falls one gate after or. The decision took 0.44 ns rising and
   0.49 ns falling at slow (8-clock runs of the flash rig at +-5 mV). Resets on dl and dr (see
   "Timestep too small in the comparators' reset") start each decision with dl and dr at vdda, and
   the same rig then read 0.48 ns rising and 0.54 ns falling, over the 0.5 ns planned, so they are
   not fitted in this release.


Output latch hysteresis
   With the StrongARM outputs on the upper NMOS of the NAND latch, the load depended on the stored
   state and decisions stuck. The outputs now drive the lower NMOS. A smaller memory remains: at a
   constant input inside a band of 1.5 to 4 mV the comparator decides high and low in turn, because
   the NAND latch's devices on ol and or have their drains on the stored state. Two small inverters
   between the latch and the NAND latch shrink the band under 1 mV but add a stage to the decision,
   and are not fitted. The offset row reads the threshold after a low decision, as the flash's ramp
   does.

Comparator offset
   The first cut's comparator read 9.1 mV offset sigma over 25 samples at typical, 0.20 of the
   46.2 mV step. The present comparator reads 6.83 mV in the row comparator_offset_sigma (25
   samples at typical), or 0.140 of the refitted 48.9 mV step, against 0.12. Over 100 seeds the same
   deck reads 7.40 mV, so the 25-sample figure lies on the low side. With mismatch in one group of
   devices at a time the input pairs give 5.65 mV, the latch NMOS 2.81 mV, the latch PMOS 1.31 mV,
   the NAND latch with its pull-downs and the tail 1.02 mV and the reset PMOS 0.57 mV. The trade,
   from the same rigs and seeds 1 to 25:

   ==========================================  =======  ==============  ========  ===============
   Sizing                                      Offset   Decision, slow  Node C,   qp, qn against
                                               sigma    rise, fall      typ       taps, typ
   ==========================================  =======  ==============  ========  ===============
   pairs 10u/0.22u, no capacitors (first cut)  9.08 mV  0.475, 0.590    109 fF    0.31, 0.39-0.46
   pairs 10u/0.22u, 5 fF to ck                 8.47 mV  0.400, 0.515    144 fF    0.47, 0.50-0.52
   pairs 4u/0.6u, 8 fF to ck                   8.90 mV  0.452, 0.566    129 fF    0.59, 0.59-0.60
   pairs 6u/0.4u, 6 fF to ck, pull-downs       8.72 mV  0.439, 0.496    128 fF    0.52, 0.54-0.55
   the same, as drawn (cap_cmim, tail ng = 2)  6.83 mV  0.436, 0.493    128 fF    0.53, 0.54-0.55
   ==========================================  =======  ==============  ========  ===============

   The first four rows draw the same random numbers device by device. The drawn cell draws them in
   another order, so the last two rows, which differ only in the capacitor model and the tail's
   fingers, show the spread of a 25-sample sigma. Larger pairs need more kickback capacitance, their
   width sets the node's capacitance with ck low, and a latch NMOS of twice the width cut its share
   from 3.3 to 2.2 mV but slowed the falling decision at slow by 0.06 ns past 0.5 ns. Within the
   decision time and a node pole at most 20% above the first cut's, 0.12 step needs a step of about
   62 mV at the summing node, a third more than today. The step grows with the first integrator's
   swing. Cutting R1 C1 to 0.73 of its value and raising R2 C2 by 1.37 times, which keeps x2 where
   it is, gives a1 = 1.82 with a2 and k0 unchanged (residual 0.0008), a threshold scale of 1.0 and
   a step of 57.0 mV, with x1 rising from 0.36 to about 0.49 FS at -6 dBFS. That puts 6.83 mV at
   0.120 of a step, short of the 62 mV that the 100-seed figure asks for, and needs integ1's C1
   bank and layout redrawn and integ2's C2 bank enlarged. Neither is done in this release
   (signoff/pending).


Timestep too small in the comparators' reset
   The dc run at slow (dcin = -0.5) stopped at 48.882 ns with "timestep too small, trouble with node
   vref" at the project's setting, and every looser setting stopped the dc or wake run at slow
   somewhere else. Every stop fell at the same point of the clock, 4.35 to 4.39 ns after the clock
   starts to rise. The step had grown to about 0.29 ns, the next step failed Newton, and every step
   cut from there down to 1e-21 s failed too, the same with itl4 = 100. At that instant the seven
   comparators are in reset. With the tail switch off, the latch's dl, dr and tail had no DC path
   and were recharged by subthreshold currents of femtoamps at -40 C, and the kit's PSP devices give
   Newton no voltage limiting, so a long step across that recharge left Newton at a start it did not
   come back from. ngspice names the first node, in the deck's order, whose Newton update is too
   large. vdda, vddd and vref_s are set by sources, so vref is the first free node of every rig and
   its name says nothing about the cause (the earlier "trouble with node clk" is the next free node
   of the wake deck). Swapping suspects one at a time (the 55 mohm in each cap_cmim unit of the
   extraction, 200 ps clock edges, 1 Gohm on every node, the decoupling behind the pin, the order of
   the rig's lines) each passed the stop and moved it elsewhere. Reset PMOS of 0.52 um / 0.13 um on
   dl and dr, as on ol and or, leave no latch node of the pairs floating while ck is low, and with
   them the whole dc run at slow, dcin = -0.5, completed at the project's setting with an error of
   0.00% (on the comparator with kickback capacitors and the first-cut ladder). They cost decision
   time at slow (0.48 and 0.54 ns) and offset (7.81 mV against 6.83 mV in the same 25-sample run),
   so they are not fitted in this release. The signoff run of commit b55412e, without them, completed
   every run at the project's setting, including both dc runs at slow. Because any small change of
   the circuit moves the steps, that shows no margin, and the stop stays a hazard until the
   comparator's reset leaves no node without a DC path.

Newton tolerance and the third harmonic
   At reltol = 1e-3 the sine run at typical read a third harmonic of -59.6 dBc against -68.9 dBc at
   1e-4. reltol sets Newton's tolerance, reltol abs(v) + vntol, which is 0.6 mV at a 0.6 V virtual
   ground. On 20 clocks of the sine deck, reltol = 1e-3 drifted x1 away from the 1e-4 run by about
   4 mV a clock, an error current integrated on the first integrator, even where its truncation
   tolerance was the same (trtol = 2). trtol widens only the truncation tolerance: trtol = 40 moved
   x1 by at most 0.47 mV against trtol = 20 over the same clocks. So reltol stays at 1e-4 and the
   cost is cut through trtol, which with KLU takes 0.70 of the iterations at trtol = 100. Past
   trtol = 100 the power moves (+0.44% at 300, +0.77% at 1000 over 14 clocks).

Operating point of ota1_loop
   The last operating point of ota1_loop, with integ2 in reset, failed gmin and source stepping at
   typical and converged only through ngspice's transient fallback. The unselected trim capacitors
   leave their bottom plates floating in both integrators, and the test bus floats behind its
   switches, with 1 Tohm of shunt as their only DC path. The deck now shunts every node with 1 Gohm
   (1 nS, under 0.1% of the conductance of any node that sets a figure), and in the runs made for
   that change no operating point at any corner needed the fallback. The signoff run of commit
   b55412e still notes the fallback for one operating point of ota1_loop and for the flash bench,
   so the cause is not fully found (signoff/pending). The figures move by at most 0.05%, except the open-loop gain at
   slow (0.24 dB). Shorting an unselected capacitor (a switch from its bottom plate to fp) would mend
   it in the cells, in integ1's schematic and layout alike.

Operating point of the sine deck at slow
   Run once outside CI on this release (sine, slow and fast, the project's setting), the sine deck
   at fast found its operating point by dynamic gmin stepping, while at slow dynamic and true gmin
   stepping and source stepping failed and ngspice's transient fallback found it. Both runs then
   went on without a stop for about 18.5 CPU-minutes each (about a fifth of the record) and were ended
   for time, so neither printed its figures. The dc deck at slow, whose rig is the same apart from
   the input, converges by gmin stepping with both inputs. Those runs shunted every node with
   1 Tohm. With the core rig's 1 Gohm the sine deck at slow (commit 1b9f709, its first 2 ns, outside
   CI) failed dynamic and true gmin stepping and converged by source stepping, without the
   transient fallback.

Solver comparison
   Whole runs of the first-cut blocks (integ1 as schematic) on decks written by ``signoff sim`` at
   commit cc0fd2a, one thread a run, outside CI, CPU as ngspice's user time:

   ======================================================  ===========================  ===========================
   Setting                                                 sine, typ, 1090 clocks       dc at +0.5 FS, slow
   ======================================================  ===========================  ===========================
   reltol=1e-4 trtol=20 gear                               4193 s, 55.48 dB, 1.6207 mW  822 s, error 0.00%
   reltol=1e-3 trtol=20 gear klu                           stopped at 2.51 us           stopped at 457.7 ns
   reltol=1e-3 trtol=20 gear klu abstol=1e-10 vntol=1e-5   2016 s, 55.27 dB, 1.6182 mW  346 s, error 0.00%
   reltol=5e-4 trtol=20 gear klu                           not run                      406 s, error 0.00%
   ======================================================  ===========================  ===========================

   Short runs of this release's blocks before the kickback capacitors: 20 clocks of the
   sine deck at typical (145 ns), transient iterations, CPU-s on a machine that ran 20 to 30
   simulations at once (about 10% of noise between repeats), timepoints accepted and rejected, and
   the power over the last 14 clocks:

   ====================================================  =======  ======  ========  =====  ========
   Setting                                               Iter.    CPU-s   Accepted  Rej.   Power mW
   ====================================================  =======  ======  ========  =====  ========
   reltol=1e-4 trtol=20 gear (the project's setting)      13463   108.6    2729      815   1.64722
   the same with klu                                      13384    98.3    2725      794   1.64721
   the same with 200 ps clock edges                       13049   102.4    2566      832   1.64767
   reltol=1e-4 trtol=40 gear klu                          11076    88.9    2167      608   1.64690
   reltol=1e-4 trtol=20 trap klu                          10725    85.0    2078      639   1.64822
   reltol=1e-4 trtol=100 gear klu                          8873    75.2    1670      431   1.64733
   reltol=1e-4 trtol=100 trap klu                          6646    56.7    1242      188   1.64786
   reltol=1e-4 trtol=300 gear klu                        --       --      --        --     stopped at 126.1 ns
   reltol=1e-4 trtol=1000 gear klu                         5898    51.4     872        6   1.65987
   reltol=2e-4 trtol=40 gear klu                           8999    78.3    1757      401   1.64731
   reltol=1e-3 trtol=2 gear klu                           12829   115.6    2772      826   1.64752
   reltol=1e-3 trtol=20 gear klu                           7064    72.2    1308      249   1.64600
   ====================================================  =======  ======  ========  =====  ========

   At the project's setting a clock takes about 115 timepoints, 60 of them within 0.3 ns after the
   two clock edges, and a quarter of all timepoints are rejected. The maximum step that ``.tran``'s
   step sets (0.78 ns) binds only from trtol = 100 on. 200 ps clock edges save 6% of the
   timepoints, and the 55 mohm in each cap_cmim unit does not force short steps under gear.

   Whole runs with ``reltol=1e-4 trtol=100 gear klu`` (0.70 of the iterations) and at most 0.2 ns a
   step: the dc runs at fast read 0.4464% and 0.00% (0.2232% and 0.00% at the project's setting,
   one code of 128 apart) in 547 and 553 CPU-s, and both dc runs at slow completed in 584 and 600
   CPU-s, but the wake run at slow stopped at 830.5 ns. With this release's comparator, ladder and
   refit, the same setting failed the dc run's operating point at slow
   (dcin = -0.5) and stopped the wake run at slow at 205.7 ns, 1.8 ns after the clock fell, in the
   comparators' reset again. There the tail and the output latch's stack nodes (sl, sr) still have
   no DC path, as do dl and dr without their resets. CI therefore keeps ``reltol=1e-4 trtol=20
   method=gear`` with SPARSE, and stays over its CPU budget (signoff/pending). The next steps are a
   reset for every latch node that does not cost the decision time,
   after which trtol = 100 with KLU and the trap rule at trtol = 100 (0.52 of the CPU on 20 clocks
   at the same power) can be run whole again.

   With every node tied to ground by 1 Gohm, both were run again on decks written by ``signoff
   sim`` at commit e9c5390 with the options changed, outside CI. The dc deck at slow (dcin = -0.5)
   took 356 CPU-s with the trap rule and 457 CPU-s with gear, both at trtol = 100 with KLU, against
   763 to 822 s at the project's setting, and read +0.2232% and -0.2232% (the project's setting
   -0.2232%). The trap rule stopped the wake deck at typical 2.6 ns after pd fell ("trouble with
   node vref"). A whole signoff run at ``reltol=1e-4 trtol=100 method=gear`` with SPARSE (commit
   bd147d8, stopped before its end) then stopped the dc deck at slow and +0.5 FS 80 ns in
   ("trouble with node clk") and the wake deck at slow 1.96 ns in, and a wake run of commit
   8a74c34 at typical stopped 16.7 ns in (cause unrecorded), which trtol = 20 and 50 ran through.
   The same run moved the model's thresholds by up to 2.1 mV and sndr_model_mm's five samples
   to 55.40 to 56.77 dB (55.68 to 56.71 dB at trtol = 20), and the sine deck read 55.15 dB in
   3330 CPU-s (58.88 dB in 4878 CPU-s at trtol = 20, commit 452e5d3) with the harmonics where they
   were (h2 -71.8, h3 -74.1 dBc), so the looser step control raises the noise floor. The project
   therefore stays at trtol = 20.

Charge tolerance
   ngspice's truncation test floors every charge state at chgtol (0.01 pC by default), so the
   small switching nodes of the comparators, the latches and the DAC switches set most timepoints.
   On 20 clocks of the dc deck at typical (+0.5 FS, decks from ``signoff sim`` of commit 1b9f709,
   outside CI) device evaluation was 87% of the analysis time, and a looser chgtol cut the work:

   =========  ==========  ==========  ========
   chgtol     Iterations  Timepoints  Rejected
   =========  ==========  ==========  ========
   0.01 pC    13709       3536        812
   0.1 pC     8705        1874        369
   1 pC       5341        914         7
   =========  ==========  ==========  ========

   The block runs at typical read the seven thresholds within 0.73 mV of a run at 0.001 pC at the
   default, within 3.4 mV at 0.1 pC and within 4.9 mV at 1 pC, and the loop delay within 2.1 ps
   at each. The whole sine deck at typical with 0.1 pC took 26.2 CPU-minutes against 42.6 at the
   default and read 56.81 dB, h2 -73.2 dBc, h3 -69.9 dBc, 1.651 mW and a first-integrator peak of
   0.46 FS, where the default reads 58.88 dB, -71.7 dBc, -72.9 dBc, 1.659 mW and 0.34 FS. One
   record does not separate the 2 dB from the spread of short records, but the power moved by 0.5%.
   At 1 pC the sine deck stopped 226 ns in. At 0.1 pC both dc runs at slow stopped at 476 and 555
   ns with "trouble with node vref", as every looser setting has, while the wake deck at slow ran
   through. On the first 600 ns of the dc deck at slow (dcin = -0.5) KLU stopped at 486 ns, and
   0.05 pC, the vref pin without its 2 pF pad, or 20 ohm in the decoupling branch each ran through,
   so the stop only moves. CI keeps the default.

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
   In the signoff run of commit b55412e the same 40-sample row read 1.38 mV and met its target,
   with integ1 unchanged. Only the order of the devices that draw mismatch differed, because the
   library's comparator gained devices, so the two figures show how far a 40-sample sigma moves
   between draws. The row gates the figure at every run.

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
   every code while integ2 did not. C0 is 24 units of 3.48 um, and both time constants of the
   extraction are within 2.6% after trim at every corner.

Valid one cycle early
   The sequencer's testbench found valid at the 129th rising edge after pd falls and integ1's reset
   released at the 98th, 31 cycles apart instead of 32. Both were decoded from the same count, whose
   last value is the settle count plus 31. valid is now a flop loaded from that compare, so it rises
   one edge later. To stay within 60 kit cells, fast_charge is decoded from the upper count bits
   instead of being registered, so it now rises with bias_en as the sequence describes it. The count
   only rises and fast_charge depends only on its three upper bits, so that output cannot glitch.
   oriel_ctrl maps to 59 cells.

Flash operating point at slow after the tmode clock gate
   With the retiming clock gated by tmode (a NOR in clkgen), the flash bench at slow failed its
   operating point in gmin stepping, source stepping and ngspice's transient fallback, where the
   unchanged clkgen had converged through the fallback. The core rig shunted every node with
   1 Tohm, so the comparators' latch nodes in reset and the unselected trim plates were left almost
   floating. The core rig now shunts every node with 1 Gohm, as ota1_loop does, and the same run
   converges by source stepping. The macro rig keeps 1 Tohm so that the shunts stay out of the
   power-down current.

Trim ramp read 30% slow on the test bus
   The first run of the trim measurement on the macro, with 5 pF on each test-bus pin and a window
   of the first to the fourth edge after the reset release, read 8.35 ns at typical where RC is
   about 6.4 ns. The test-bus switch and 5 pF form a lag of several ns, so the bus ramp reached its
   full slope only about 25 ns after the release. The largest bus load is now 2 pF, the window runs
   from the third to the sixth edge, and the input is applied in both polarities so that integ1's
   offset cancels.

Thresholds on a node of their own in the model's block runs
   With each comparator on a summing network of its own and 120 fF, as the comparator offset
   bench has it, the outer thresholds at slow read 1.36 to 1.52 times the ladder's (202 mV for a
   149 mV tap difference). One comparator's kickback moves a 4 kohm node less than seven
   comparators move the real one, while each ladder tap still takes its own kick, so the two pairs
   decided at different common modes. Each comparator now sits on a seventh of the node (7 Ra,
   7 Rb and 7 fF), and the span reads 1.06 times the ideal at slow.

OTA loop decks of the model bench
   Every AC run of the first OTA's loop with integ2 integrating needed ngspice's transient
   fallback (39 CPU-s at slow). With integ2 held in reset the operating point converges directly
   in 3 s, and the loop's unity-gain frequency reads 243.1 MHz at slow against 230.5 MHz with
   integ2 integrating, so the model's gain-bandwidth of integ1 is about 5% high at slow.
   The noise deck at slow landed integ1 in a latched state when integ2 in reset was its load (a
   gain of 0.015 from the input at 1 MHz), so integ2 is left out of that deck.

Output limits read too early at typical
   x1 was still moving by 114 mV between samples 16 ns after the reset release, so the limits are
   read after 30 ns of ramp.

sndr_model_mm at slow
   Sample 1 read 55.68 dB where the nominal slow run reads 57.50 dB (``signoff sim`` of commit
   e9c5390, the same figures as the signoff run of commit 452e5d3). Model runs on that sim's
   parameter files, averaged over 16 noise seeds, put the loss in harmonics, not noise. Sample 1
   carries a second harmonic at -61 dBc from its DAC units (spread 0.23% at slow) and a fourth at
   -65 dBc from its thresholds (the fifth sits 17 mV, 0.35 step, off nominal), and without them its
   noise reads 57.8 dB. Nominal DAC units alone give 56.69 dB and nominal thresholds alone 55.98
   dB. Halving the DAC unit errors and cutting the threshold errors to 0.7 of their values gives
   56.8 dB. At slow the comparator's latch and output devices set 6.2 mV of the 8.0 mV threshold
   spread and its input pairs 5.3 mV, everything outside the comparator 0.8 mV (seven-comparator
   deck, five samples, mismatch switched off by group). Three attempts were reverted
   (signoff/pending), and this release has no fix. Scaling every threshold by 0.94 would raise
   every sample by about 0.4 dB, but the 48.8 mV step must stay, so that needs a refit of the
   integrator gains.

DAC units at four times the area
   Units of 32u/12u and 10u/40u, with the replica and the dbn generator built from the same units,
   read 0.085% unit sigma (``signoff sim`` of commit b5f9d7b). bias_start then read 872, 897 and
   863 ns at typ, slow and fast against 500 ns, and settle_margin 0.67 to 0.70. The gate area on
   dbp and dbn grew 3.6 and 2.9 times, the replica amplifier's 20 uA tail slews dbp, and the
   replica loop's unity gain fell from about 5 to 1.6 MHz. A 10u/40u NMOS carries up to 10% more
   than a 5u/20u one at the same gate, so the ladder and dac0 currents moved by 3 to 5%. The change
   was reverted. Better DAC matching at this bias speed needs data-weighted averaging or an active
   driver on dbn.

Comparator pairs at twice the area
   Pairs of 12u/0.4u in two fingers read 0.106 and 0.102 step in comparator_offset_sigma with 12
   and 16 fF kickback capacitors, and the decision time at slow did not change (``signoff sim`` of
   commits 4e0d4b0 and 4363144). The closed-loop flash gain fell to 0.86 to 0.90, the model's
   threshold spread at slow stayed at 7.5 to 7.8 mV, and sndr_model_mm's sample 1 read 55.00 and
   55.73 dB. The kickback capacitance sets the threshold span in the model bench's
   seven-comparator deck but not in the closed-loop flash deck, and with 16 fF the delay deck's
   +-24 mV window missed the middle comparator in three samples. Both were reverted.

Trim measurement with a fixed ramp ratio
   The first procedure measured the bus at code 7 only and took RC as the bus time constant over a
   ratio of 1.053 found at typical. At fast the ratio read 1.114, the code came out 11 where the
   search picks 14, and both time constants landed 7% short. The lag is nearly the same at every
   code, so the procedure now measures at two codes and takes their difference.

Trim measurement at the corner's supply
   Run at the slow corner's 1.08 V, the bus ramp still accelerated across the window (its lag read
   1.2 ns at code 3 and 2.0 ns at code 12), because the test-bus transmission gate barely conducts
   at mid-rail from 1.08 V, and the code came out 0. Production trims at 1.2 V, so the trim script
   sets the tester's 1.2 V whatever the corner's supply. The slow pick at 1.2 V is still one code
   low (open, datasheet).

Flash deck stopped at fast
   In the clean-clone signoff run of commit 452e5d3 the flash deck at fast stopped 1.34 ns into the
   run with a timestep too small at vref, just after integ1 and integ2 enter reset, with the core
   rig's 1 Gohm shunts. The same deck at fast ran through with 100 Mohm, 10 Gohm and 1 Tohm, so the
   stop is the solver's and not the circuit's, and the flash deck alone now takes 10 Gohm.

Model build in Verilator
   The first model stopped with a zero wait in Verilator, because ``$realtime`` inside an
   expression is read in whole time units there, and skipped every parameter line, because
   Verilator's ``$sscanf`` returns -1 on a short line. ``$realtime`` is now read into a real first,
   and each line is parsed as two fields before a third is looked for.

Operating point with KLU
   With trtol = 100 and KLU, the model bench's delay deck at slow failed dynamic and true gmin
   stepping and source stepping, and took 5 to 7 CPU-minutes a run through ngspice's transient
   fallback (an aborted signoff run of commit 564cbf3). With SPARSE at the same tolerances the
   deck converges by dynamic gmin stepping and takes 32 CPU-s in all. The options keep SPARSE.

Wake deck stopped at slow with the sequencer in d_cosim
   The wake deck at slow stopped 1.96 ns into the run with a timestep too small (signoff run of
   commit bd147d8, aborted). ngspice starts every d_cosim output at 0 and the bridges' default
   delays are 1 ns each, so 2 ns in, rst1, rst2 and dac_en stepped from 0 to the supply through
   their buffers while the deck was still in power-down. The outputs that are high in power-down
   now leave Icarus inverted and pass a kit inverter, so the operating point already sees every
   output at its power-down value, and a 3 ns run at slow read rst1 and dac_en at the supply and
   bias_en at 0 from the first point on. The input bridges take 50 ps and the netlist 70 ps, which
   with the output ramp and buffer give the transistor netlist's 0.33 ns from ck to bias_en.

Short first clock pulse after pd
   In the wake deck pd falls in the middle of a high clock phase, and clkgen's NAND of clk and pd_n
   starts ck 0.33 ns later (27.69 ns against 27.36 ns at typical), a pulse cut short at its start
   and inside the reset recovery of the sequencer's flops. The transistor netlist of the sequencer
   ignored it and raised bias_en after the next ck edge (38.9 ns), while the same netlist in
   Icarus took it and raised bias_en one clock earlier (decks from ``signoff sim`` of commits
   564cbf3 and 8a74c34, outside CI). The two-flop synchroniser keeps the logic consistent either
   way, and the datasheet allows one clock of difference when pd falls near a clock edge, but the
   wake bench now reads every wake event one clock earlier than the transistors do. A latch that
   holds the enable while clk is high, as a clock-gating cell does, removes the short pulse. With
   it valid rose on edge 130 with either netlist (0.8113 us in transistors, 0.8137 us in Icarus
   with the bridges' default delays) and the power-down current at fast rose from 3.43 to 3.91 uA
   (``signoff sim`` of commit a91815d). The latch's load on clk also moved the dc deck's 128-code
   means by one count of 0.22 %FS, and model_agree at typical and +0.5 FS read 0.537 %FS against
   0.5 (clean-clone signoff run of commit b14e6c9, stopped before its end). The transistor record
   resolves 0.22 %FS, so any change that moves the loop's trajectory can move the row by a count,
   and it already read 0.43 %FS at fast without the latch. The latch is held back until the
   comparison resolves better than its bound (signoff/pending).

integ1's schematic missed the trimmed time constant
   Measured on integ1's schematic at the code that the search on its extraction picks, tau1 read
   -9.64% at typ (code 6), -10.06% at slow (code 1) and -5.93% at fast (code 14), against 5%, while
   tau2 held. A search that trims tau1 on the schematic picked code 9 at typ and put tau2 at
   +7.07%. C0 had been cut to 24 units for the 41 to 54 fF that the drawn array's wiring adds
   between the plates and the virtual grounds, but that wiring existed only in the extraction,
   and every bench simulated the extraction, so the schematic that the trim rows name was never
   trimmed. The schematic now carries the array's wire load as cap_cpara instances: 48 fF from
   each plate to its virtual ground (the mean over the codes of what the extraction adds at typ)
   and 13 fF and 24 fF from the plates and virtual grounds to vssa. They carry ``lvs_ignore=open``,
   because signoff's LVS refuses ideal elements, and make writes the schematic without them for
   LVS and the extraction's match (106 devices and 23 ports match). The schematic's bank is then
   497.2 fF + 18.72 fF x code, within 6.8 fF of the extracted table at every code and 3.3 fF of the
   bank law. At the extraction's code it reads -1.94%, -0.84% and +0.38%, and trimmed by its own
   search (codes 7, 1 and 14) +1.06%, -0.84% and +0.38% on tau1 and +1.11%, -0.60% and +0.20% on
   tau2. Over 1.08 and 1.32 V and -40, 27 and 85 C at each corner tau1_trim lies from -1.30% to
   +2.14% and tau2_trim from -1.89% to +2.32%. The figures come from ``signoff sim`` of the trim
   bench outside CI: the misses at commit 29fe742, code 9 at commit 5a60073 with the schematic
   netlist replaced by the one without wire loads, and the rest at commit 5a60073.


Loop refit
   The loop parameters were measured at typical in the closed loop of transistors and refitted with
   ``make refit``:

   ==========================================  ==========  ===========================================
   Input                                       Value       Run
   ==========================================  ==========  ===========================================
   integ1 time constant from the output ramp    6.663 ns    trim, typ, code 6
   integ2 time constant from the output ramp    12.861 ns   trim, typ, code 6
   integ1 lag, 1/(2 pi UGB)                     0.565 ns    ota1_loop, typ, 281.5 MHz
   integ2 lag, 1/(2 pi UGB)                     0.865 ns    ota2_loop, typ, 184.0 MHz
   summing node time constant                   0.499 ns    loop_params, typ, 64 clocks
   loop delay, ck rise to the DAC current       3.276 ns    loop_params, typ, 64 clocks
   ==========================================  ==========  ===========================================

   The fit gives a1 = 2.486, a2 = 2.194 and k0 = 1.258 with a residual of 0.0008 against
   h[n] = n + 1 for n = 1 to 12. At a 4 kohm node this is Ra = 7.53 kohm, Rb = 8.53 kohm, thresholds
   at 0.855 of their prototype values (ladder segments of 2.44 kohm, a step of 48.8 mV at the node)
   and a dac0 unit of 3.84 uA. The node time constant is the one that best explains the node voltage
   sampled at each edge from x1, x2 and dac0's measured current, with the ramps of x1 and x2 delayed
   by it. The delay runs from the rise of ck to the midpoint of each step of the DAC's current, and
   dac0's own steps come 0.15 ns earlier.

   The node time constant is the least certain input, because x1's slope and dac0's current both
   follow the code. Over 30 clocks its standard error is 0.04 to 0.08 ns, and two 30-clock runs of
   one comparator read 0.636 and 0.414 ns. The 64-clock run was made with the second of three refits
   in place, and the refit above moves k0 by 4% from that one. Before the comparator had its
   kickback capacitors the node read 0.424 to 0.456 ns and the delay 3.299 ns, and that first refit
   (a1 = 2.478, a2 = 2.194, k0 = 1.239, Ra = 7.54 kohm, Rb = 8.52 kohm, thresholds at 0.856, dac0
   unit 3.79 uA) is the one that the sine and dc runs below were made with. The kickback capacitors
   add seven 3.8 um^2 MIM capacitors, about 40 fF, to each side of the summing node, and the node's
   time constant now sits at its 0.5 ns target.

   The integrators' time constants were not taken from the loop, because their in-loop fits over
   whole periods left residuals of 11 to 22 mV per period, which point at the OTAs' finite gain
   with the large x2 that the ramp needs.

   With the first refit, the isolated references and the first cut's comparator, the sine run at
   typical reads 59.31 dB SNDR at 1.638 mW, with the second harmonic at -88.3 dBc and the third at
   -67.2 dBc and x1 and x2 peaking at 0.36 and 0.61 FS (sine, typ). The third harmonic lies inside
   the -61 to -69 dBc of the runs before, so its source is still open. The dc runs at slow read
   0.00 %FS at both -0.5 and +0.5 FS (dc, slow). With the comparator's kickback capacitors and the
   third refit they read +0.22 %FS at -0.5 FS and 0.00 %FS at +0.5 FS (dc, slow). With that design
   the signoff run of commit b55412e reads 60.45 dB SNDR at 1.653 mW, h2 = -78.3 dBc, h3 = -70.9 dBc
   and x1 and x2 peaking at 0.34 and 0.58 FS (sine, typ).

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges, on this release's circuits: ff at 1.08 V and 85 C with bcs passives (fast_low), ss at
1.08 V and -40 C with bcs passives (slow_bcs), and ff at 1.32 V and 85 C with wcs passives
(fast_wcs). The slow and cold crossing is the slow corner itself. ``make crossings`` runs them and
writes the table below, which comes from its run at commit 5a60073. Every figure met its row, so no
case was added as a row.

.. include:: crossings.rst

Simulation cost
---------------

The CPU time of every ngspice run of the clean-clone CI of commit b55412e, read from each process
while it ran (to within 15 s, so runs under 15 s read about zero), on 8 cores at the project's
setting (reltol = 1e-4, trtol = 20, gear, SPARSE):

========================  =====  =========  ========  ===========
Bench                     Runs   Runs read  CPU-min   Longest run
========================  =====  =========  ========  ===========
wake                      3      3          204.4     75.5 min
sine                      1      1          94.2      94.2 min
dc                        6      6          88.5      16.3 min
flash                     3      3          11.5      4.4 min
dac_match                 20     20         5.4       0.4 min
bias_start                3      3          2.8       1.0 min
ota1_loop, both configs   4      4          2.7       1.2 min
pd                        1      1          2.5       2.5 min
integ1_offset             40     28         2.4       0.2 min
comparator_offset         25     20         1.4       0.2 min
fault_miller_half         2      2          0.9       0.7 min
========================  =====  =========  ========  ===========

The trim search's own ngspice runs were not read this way. ``.ci/run`` printed 25862 s of user and
52 s of system time in all, 432 CPU-minutes, and 6231 s of wall time, against the budget of
150 CPU-minutes with no run over 35 minutes (signoff/pending).

The clean-clone CI of commit 452e5d3 adds the model bench (seven runs of about 3 CPU-minutes of
block runs each), the block runs and the model in each dc run and in the sine run, the logic bench
(under half a minute) and the flow (about 2 minutes). Its runs were not read one by one. ``.ci/run``
printed 25565 s of user and 80 s of system time, 427 CPU-minutes, and 5480 s of wall time on
8 cores. The sine transistor run still dominates the wall time. The sine and wake runs alone are
69% of the CPU.

The wake deck's sequencer is 59 kit cells, about 850 of the deck's MOS. On the first 0.25 us of
the wake deck at typical (pd release and bias start, decks from ``signoff sim`` of commit e9c5390
with the options changed, outside CI) the transistor netlist took 402 CPU-s at the project's
setting and 253 CPU-s at trtol = 100 with KLU, where the same netlist in Icarus through d_cosim
took 118 CPU-s and fixed sources in its place 106 CPU-s. The wake deck therefore runs the netlist
in d_cosim (R8 in the review table), and whole wake runs at the project's setting then took 1864,
1946 and 1772 CPU-s at typ, slow and fast (commit 02babc7, outside CI), against 60 to 75
CPU-minutes a corner with the transistor netlist. The dc, sine and model benches at one corner
and sample share one set of block runs (a lock and a parameter file under build/block_runs,
keyed by the header, the netlist, the seed and the project's decks and scripts), which saves six
of the fourteen block runs of about 3 CPU-minutes. A whole CI at trtol = 100 took 208 CPU-minutes
(commit bd147d8), but stopped two runs and lost 3.7 dB of the sine run's SNDR (55.15 dB, solver
comparison), so trtol stays at 20.

The clean-clone CI of commit 56c4b43 at the project's setting printed 20255 s of user and
83 s of system time, 339 CPU-minutes, and 5496 s of wall time on 8 cores. The sine run
(about 81 CPU-minutes) and the six dc runs (about 14 each) are now most of it, and both need fewer
MOS or timepoints a clock in the core.

The clean-clone CI of commit a062675, whose decks, options and figures are those of commit
56c4b43, ran with nothing else on the machine and printed 9847 s of user and 50 s of system time,
165 CPU-minutes, and 2692 s of wall time on 8 cores. Its sine run took 42.0 CPU-minutes (2.38 CPU-s
a clock), its dc runs 6.4 to 7.1 each, and its eight sets of block runs 1.5 to 2.2 each. The earlier
runs' CPU times are about twice these for the same decks, so a run's CPU time follows the load
beside it and the host, and the margin to 180 CPU-minutes is small on a busy or slower machine.
The sine run is the longest and sets the wall time. The clean-clone CI of commit 79eb664, whose
trim bench also searches and runs on integ1's schematic, printed 9952 s of user and 49 s of system
time, 167 CPU-minutes, and 2664 s of wall time on 8 cores, with 41.9 CPU-minutes in the sine deck.
