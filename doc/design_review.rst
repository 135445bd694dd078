Design review
=============

The plan was read against the specification by reviewers who had no part in it, and again later
from the plan and the specification alone. Each finding below was worked as a concrete case. The
table keeps the case, its severity, the fix taken and the test or run that covers it. "Not run
yet" means that the covering bench exists or is planned but has no recorded result.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a2 = 1/2 and tau2 = T/2, x2 reaches about 2 FS at -6 dBFS and at 0.5 FS, which is
       past the supply. Clipping costs over 20 dB and no DC row sees it.
     - high
     - tau2 = 2T (R2 = 40 kohm), a2 = 2, Ra = Rb = 8 kohm.
     - The sine bench prints x1_peak_fs and x2_peak_fs: 0.34 and 0.57 FS at typical in the signoff run of commit 452e5d3.
       The model bench measures each integrator's output limit, the model clips x1 and x2 there, and
       ``make model-sweep`` finds the largest stable input at -0.5 dBFS at typical.
   * - R2
     - At fast and 85 C a free-running clock into the synchroniser and clock buffers draws 10 to
       16 uA in power-down.
     - high
     - The first gate on clk is a NAND with pd_n (clkgen), and the synchroniser is clocked after it
       and cleared by pd.
     - pd bench, row pd_current at fast: 3.40 uA in the signoff run of commit b55412e, after both
       OTAs got a power-down input that parks the first-stage outputs high and the load-mirror gates
       low (13.6 uA before).
   * - R3
     - A ladder hung from vref has no tap above 0.6 V, so the reference pairs run at a lower
       common mode than the signal pairs and the quantizer gain rises past the loop's limit of 4/3.
     - high
     - Floating rppd ladder fed by a source and a sink mirrored from the replica loop, centred on
       vref.
     - flash_gain at every corner, from the closed loop of transistors: 0.979 at typical, 0.986 at
       slow and 1.003 at fast in the signoff run of commit b55412e, and 0.964, 0.959 and 1.023 in
       ``signoff sim`` of the flash deck with its 10 Gohm shunts after the tmode clock gate.
   * - R4
     - UGB follows 1/(RC) of rppd and cmim, so 250 MHz at typical is under 210 MHz at slow.
     - high
     - Design integ1 for at least 240 MHz at slow and 60 deg at fast.
     - ota1_loop, rows ota1_ugb and ota1_pm on the extracted integ1: 230.1 MHz and 68.2 deg at slow, 350.4 MHz and 65.0 deg at fast in the signoff run
       of commit b55412e.
   * - R5
     - A loop bench without the next stage reads the phase margin high.
     - medium
     - ota1_loop loads integ1 with integ2 and the summing network, ota2_loop loads integ2 with the
       summing network and the comparator inputs.
     - ota1_loop and ota2_loop, run at every corner.
   * - R6
     - With tau2 = T/2 the second OTA's gain error and delay cost about 1 dB of SNDR at slow.
     - medium
     - tau2 = 2T, and the summing weights and the direct path are refitted from measured
       integrator responses.
     - ``make refit`` with the inputs recorded in the design notes, and sndr_model at slow:
       57.50 dB in the signoff run of commit 452e5d3.
   * - R7
     - DAC units sized for 0.1% put tens of pF on the bias lines, which a 23 uA branch charges in
       0.7 to 2.5 us.
     - high
     - Units sized for 0.2%, a fast-charge branch for the first 16 cycles, and the settle count
       taken from the slow-corner transient with 30% margin.
     - bias_start, loaded by both DACs, the ladder and both integrators: 363, 367 and 366 ns at typical, slow and fast, and
       settle_margin. The wake bench does not print the DAC unit current at valid yet.
   * - R8
     - With the sequencer as RTL in the analog run, the wake time is true by construction and the
       asynchronous release is ideal.
     - medium
     - The pd bench simulates the synthesised kit-cell netlist in transistors. The wake bench runs
       the same netlist in Icarus inside ngspice (d_cosim), behind a kit buffer or inverter on each
       output, for its cost (F3), with pd released in the middle of a high clock phase. There the
       clock gate starts ck 0.33 ns after pd falls, inside the flops' reset recovery, and the
       zero-delay netlist takes that first short pulse where the transistor netlist does not, so
       the wake bench puts every wake event one clock earlier than the transistors do. A latch
       that holds the gate's enable while clk is high removes the short pulse, but is not in this
       release (design notes, short first clock pulse after pd).
     - wake and pd benches, rows wake_valid, wake_mean and pd_current. ``make wake-phases`` swept
       the release over eight clock phases at typical with the transistor netlist (commit 1b9f709,
       outside CI): valid rose on the 130th edge after the release at every phase, 0.807 to
       0.813 us after it (doc/wake_phases.rst). The logic testbench releases pd in both clock
       phases around the model and checks every output cycle by cycle.
   * - R9
     - A 1024-code record of an ideal loop spreads by several dB with input phase and window, so a
       56 dB bar fails good loops.
     - medium
     - Hann window, signal bins 6 to 8, noise bins 2 to 5 and 9 to 32. The transistor row is
       55 dB at typical and the binding SNDR rows are the model's over 16384 codes.
     - tests/test_measure.py (known answers), tran_sndr_typ: 58.88 dB at typical in the signoff run of
       commit 452e5d3, and sixteen 1024-code records of the model at typical spread from 55.9 to
       61.4 dB with input phase (model_sine_agree).
   * - R10
     - 740 MOS in the core at 2.2 to 3 CPU-s per clock put CI past its time.
     - medium
     - At most 500 MOS and 1.5 CPU-s per clock in oriel_core, sine at typical only, faults aimed at
       short benches.
     - Recorded in the design notes: 427 CPU-minutes of CI in the run of commit 452e5d3, and 165
       with 2.38 CPU-s a clock in the sine run in that of commit a062675 (167 on commit 79eb664). Not met
       (signoff/pending), and the 64-cycle run at slow is not run.
   * - S1
     - The code pins are simulated on transistors only at zero input, where inverted or permuted
       code bits keep the mean at mid-scale.
     - high
     - The wake bench steps the input to +0.5 FS after the 64 zero-input codes and decodes the
       code pins.
     - wake bench, own row code_pins at every corner: 0.00, 0.45 and -0.45 %FS at typical, slow and
       fast (signoff run of commit 56c4b43).
   * - S2
     - Powering up with pd low leaves the synchroniser and counter in arbitrary states, so valid
       can rise before the bias has settled, or the macro can stay dark.
     - medium
     - pd must be high while the supplies rise and for at least 100 ns after both are in range,
       which clears every flop of the sequencer. The datasheet's pin table states it.
     - The reset test (logic bench) powers up the RTL and the kit-cell netlist with pd low: every
       output stays unknown until a pd pulse, and of 32 random power-up states 24 raised valid
       within 96 cycles and all 32 released integ1's reset early, so the rule stands. With pd
       rising with the supplies no output is unknown after reset (row logic_reset).
   * - F1
     - The comparators' offset sigma of 9.5 mV is 0.21 of the flash's 46.2 mV step at the summing
       node, which raises the quantization noise by 1.8 dB and can fail one of five mismatch samples
       of the model.
     - high
     - The comparator's pairs went to 6 um / 0.4 um with a 6 fF capacitor from each input gate to
       ck, and the offset row measures the middle comparator on the summing node, clocked by
       clkgen and loaded by its retiming latch. The input pairs give 5.65 of 6.83 mV. Within the
       0.5 ns decision at slow and the node's pole, 0.12 step needs a step of about 62 mV, which
       needs a larger first-integrator swing and a redrawn integ1, not done in this release. The
       model carries each sample's thresholds into sndr_model_mm, which misses 56 dB in at least
       one mismatch sample at slow.
     - Row comparator_offset_sigma, 25 samples at typical: 0.140 step in the signoff run of commit
       b55412e, 0.160 with dl and dr resets (not fitted). Open in signoff/pending.
   * - F2
     - The production trim window starts 11 ns before the integrators leave reset, and the flash's
       retimed bits switch the DAC pairs inside the window, so the procedure mis-trims every part.
     - high
     - The window is counted in clock edges from the reset release at edge 98, clkgen holds the
       retiming latches closed in tmode, the largest bus load is 2 pF, and the ramp is measured with
       both input polarities (offset) at two codes (the OTA's and the bus's lag). The procedure is
       in the datasheet.
     - ``scripts/trim.py`` on the whole macro at 27 C and 1.2 V for each process corner
       (trim_procedure bench, outside CI), with each code's capacitance from the extracted bank at typical
       (trim_bank bench): codes 6, 1 and 14 at typ, slow and fast, the search's, with both time
       constants within 2.5% at each corner's temperature (picks from the bus records of the runs
       of commit 452e5d3; the bank law of the first procedure picked 0 and 13 at slow and fast). The logic testbench checks that the
       model's retimed bits stay frozen in tmode.
   * - F3
     - CI's CPU time (366 CPU-minutes on the first cut) is about twice what 2 cores can run in
       120 minutes.
     - high
     - The wake run steps its input right after the 64 codes that follow valid and ends with the
       code-pin window, the sine and dc runs end one cycle after their last code, the trim search bisects, own rows run longest first, and .ci/run prints its CPU time.
       The wake deck runs the sequencer's gate netlist in Icarus through d_cosim, and the dc, sine
       and model benches of one corner and sample share their block runs. reltol stays 1e-4
       because Newton's tolerance sets the third harmonic, and trtol stays 20 because trtol = 100
       stopped the dc deck at slow and the wake deck and raised the sine run's noise floor by
       3.7 dB.
     - The CPU time that .ci/run prints and the cost table in the design notes: 432 CPU-minutes
       on a clean clone of commit b55412e, 427 on commit 452e5d3 with the model, logic and flow
       benches added, 339 on commit 56c4b43 with the sequencer in Icarus and shared block
       runs, and 165 for the same decks on commit a062675 with nothing else running (2692 s of
       wall time on 8 cores), and 167 on commit 79eb664. Within 180, over the plan's 150, listed in
       signoff/pending.
   * - F4
     - bias_start loads the OTA bias lines with a small diode, so it cannot see the 11 and 5 pF of
       gate that the integrators put on ib1 and ib2.
     - medium
     - bias_start loads the bias with both integrators, the summing network, both DACs on their real
       nodes and the ladder, and measures the DAC unit current and each OTA's supply current to 1%.
       A wider replica pair and a twelve-unit dbn generator keep the DAC unit inside the count. The
       row settle_margin holds the 96-cycle count to at least 1.3 times the slowest settling.
     - bias_start and settle_margin at every corner, and at the crossings (``make crossings``).
   * - F5
     - Every loop and macro bench ran the integrators at trim code 7, while the trim search picks 1
       at slow and 14 at fast.
     - medium
     - ``benches/trim_code.inc`` gives the code for the corner's rppd and cmim, and every loop and
       macro bench takes it. The trim bench prints its own pick beside it.
     - Row trim_code_agree (the difference, exactly 0) at every corner and at the crossings.
   * - F6
     - The loop-parameter and flash benches drive the summing node from ideal sources without dac0,
       and no row gates the flash's gain.
     - medium
     - The flash and loop_params benches run the closed loop of transistors from the core rig, with
       dac0 on the summing node and the timing taken from ck. flash_gain gates the gain at every
       corner, and the third refit (Ra 7.53 kohm, Rb 8.53 kohm, thresholds at 0.855, dac0 unit
       3.84 uA) is applied with its inputs in doc/loop_fit_typ.json.
     - flash_gain at every corner (0.964 at typical, 0.959 at slow and 1.023 at fast, ``signoff sim`` after the tmode clock gate) and at the crossings (design notes). loop_params at
       typical feeds ``make refit``.
   * - F7
     - Kickback holds the summing node at 0.35 V and the ladder taps at 0.44 to 0.48 V while the
       comparators decide, which scales every threshold.
     - high
     - The kickback capacitors return the pairs' channel charge on the same edge, and every reference
       sits behind rppd that brings it to 14 kohm with 10 fF, like the node. The pairs decide within
       3.2 mV of the node's common mode at every corner.
     - flash_gain at every corner, from the closed loop of transistors.
   * - F8
     - A third harmonic at -61 dBc in the typical sine run takes about 1.4 dB of SNDR.
     - medium
     - The sine bench prints h2_dbc and h3_dbc beside the SNDR. With the rigs of this release the
       sine deck at typical read h3 = -68.9 dBc and h2 = -69.8 dBc at reltol = 1e-4 (SNDR 55.48 dB),
       and h3 = -59.6 dBc at reltol = 1e-3 on the same deck (SNDR 55.27 dB). Most of the harmonic
       follows the solver's tolerance, so it is a simulation error first. A source in the circuit
       below -69 dBc is not separated.
     - sine at typical, tran_sndr_typ with the harmonics printed: h2 = -78.3 dBc and h3 = -70.9 dBc
       at 60.45 dB in the signoff run of commit b55412e, and h2 = -71.7 dBc and h3 = -72.9 dBc at
       58.88 dB in the signoff run of commit 452e5d3, after the tmode clock gate and the core rig's
       1 Gohm shunts. The model on the same record reads 55.47 dB.
   * - F9
     - The sine deck at slow finds no operating point, and looser tolerances stop at vref.
     - high
     - The stops fall in the comparators' reset, where dl, dr and the tail had no DC path. ngspice
       names vref only because it is the first free node of every rig. Reset PMOS on dl and dr mend
       the stop but cost decision time and offset, and are not fitted. ota1_loop shunts its
       floating trim plates with 1 Gohm, and the core rig now does the same for every node, with
       which the flash deck at slow converges by source stepping.
     - dc at slow, both inputs, completed at the project's setting in the signoff run of commit
       b55412e, and with dl and dr resets in a run outside CI. The sine deck at slow and fast,
       outside CI: the operating point converges by gmin stepping at fast but needed the transient
       fallback at slow with 1 Tohm shunts, and both ran about a fifth of the record without a stop.
       With the core rig's 1 Gohm shunts the sine deck at slow converges by source stepping (commit
       1b9f709, outside CI). A charge tolerance of 0.1 pC stopped both dc runs at slow at vref
       (design notes, charge tolerance), so the stop under looser tolerances stays open.
   * - F10
     - integ1's schematic has no wire load, so at the extraction's trim code tau1 reads -9.6% at typ.
     - high
     - The array's wire load in the schematic, left out of LVS.
     - tau1_trim and tau2_trim on the schematic, and tau1_production_code.
