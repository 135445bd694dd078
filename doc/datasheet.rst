oriel-loop datasheet
====================

oriel-loop is a second-order continuous-time delta-sigma ADC macro for IHP SG13G2. It samples at
160 MHz with a 3-bit flash quantizer and converts a 5 MHz band, which is an oversampling ratio of
16. The loop filter is a CIFF chain of two active-RC integrators. The quantizer decides on the
rising clock edge and the feedback DACs switch on the falling edge, and a direct DAC into the
summing node compensates that half-clock delay. The macro powers down to leakage and wakes on a
fixed count of clock cycles. Its RC time constants are trimmed by a 4-bit capacitor code.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supplies vdda and vddd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 160 MHz, 50% duty cycle
   * - Reference vref
     - 0.6 V from the host
   * - Full scale
     - 4/3 vref, 0.8 V peak differential at vref = 0.6 V
   * - Input common mode
     - vref

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply and ground
   * - vddd, vssd
     - supply
     - digital supply and ground, same voltage as vdda
   * - inp, inn
     - input
     - differential input, 10 kohm to a virtual ground on each side
   * - vref
     - input
     - reference; sets full scale, the ladder, the DAC current and every common mode
   * - clk
     - input
     - sampling clock
   * - pd
     - input
     - power-down, active high, asynchronous. It must be high while the supplies rise and for at
       least 100 ns after both are within range, because it is the only reset of the sequencer.
   * - trim[3:0]
     - input
     - time-constant code for both integrators, static
   * - tmode
     - input
     - trim measurement mode, static
   * - atp, atn
     - output
     - first integrator's output on the test bus while tmode is high
   * - code[2:0]
     - output
     - number of comparators high, 0 to 7, registered on the rising clock edge
   * - valid
     - output
     - high once the wake-up sequence has finished

The output level in units of full scale is v = (2 code - 7)/7.

Wake-up and power-down
----------------------

While pd is high every bias current is off, both integrators are held in reset, valid is low and
the sequencer is cleared. The first gate on clk is a NAND with pd_n, so the clock does not toggle
inside the macro. After pd falls, a two-flop synchroniser starts the sequencer, which raises the
bias enable and a fast-charge branch for the DAC bias lines, drops the fast charge after 16
cycles, releases the integrators' reset at 96 cycles and raises valid 32 cycles later.

Time-constant trim
------------------

Each integrator's capacitor is C = C_nom (0.80 + 0.03 code), with C1 = 625 fF and C2 = 312.5 fF
at code 0 to 15. Both integrators take the same code. The code is found at 27 C as the one whose
first-integrator RC lies nearest T = 6.25 ns.

Production trim procedure
~~~~~~~~~~~~~~~~~~~~~~~~~

The trim is measured through the test bus at 27 C, after wake-up, with tmode high. In this mode
the sequencer keeps both DACs off and the second integrator in reset, and atp and atn carry the first
integrator's output. The procedure is:

1. Hold pd high, set tmode high and trim to 7, and apply a differential DC input of 0.1 V.
2. Release pd. The integrators leave reset 96 cycles later (0.6 us at 160 MHz), and x1 starts to
   ramp.
3. Sample atp - atn at 2 ns and 18 ns after the release of the reset and take the slope S.
4. The output ramp gives the effective time constant tau_ramp = 0.1 V / |S|. The integrator's
   finite bandwidth makes it longer than RC by a fixed ratio, 1.072 at the typical corner, so
   RC = tau_ramp / 1.072.
5. Because C = C_nom (0.80 + 0.03 code), the code that brings RC to 6.25 ns is the nearest whole
   number to (0.80 + 0.21) (6.25 ns / RC) / 0.03 - 0.80 / 0.03, clipped to 0 to 15.
6. Program that code, repeat steps 1 to 4 once to confirm RC within 5% of 6.25 ns, then set tmode
   low and pulse pd.

The second integrator takes the same code, because R2 and C2 are built from the same resistor and
capacitor types as R1 and C1.

The trim bench (``scripts/trim_bench.py``) runs this search on the two integrators at block level,
reading RC across the capacitor and the resistor. The procedure through tmode and the test bus has
not been simulated on the whole macro.

Results
-------

The results are kept in one table, in the README's Results section, with the run that made each
figure. In the signoff run of commit b55412e, at typical the macro converts a -6 dBFS sine at
60.45 dB SNDR over 1024 codes with 1.65 mW from both supplies and the reference, tracks DC
inputs of -0.5 and +0.5 FS within 0.45% of full scale at every corner, and wakes to valid
in 0.81 us. Its power-down current is 3.40 uA at fast and 85 C.

.. figure:: plots/spectrum_typ.png

   Output spectrum of the sine run at typical, 1024 codes with a Hann window, from the signoff run
   of commit b55412e (``make plots`` after a signoff run draws it again).
