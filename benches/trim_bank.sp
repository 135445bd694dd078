trim_bank: integ1's integrating capacitance at one trim code, small signal at 10 MHz
.param code=7
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}

vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
vref vref_s 0 0.6
rref vref_s vref 50

* integ1 powered down, so that only the bank and its wiring carry current from the outputs to
* the virtual grounds. The OTA's share is in the ramp runs of the trim benches.
ven en 0 0
vrst rst 0 0
vtsel tsel 0 0
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}

* outputs driven differentially, inputs and virtual grounds held at the common mode. The virtual
* grounds are held through 1 ohm, because a larger resistance would send part of the bank's current
* back through the 10 kohm input resistor (0.5% with 50 ohm).
vop op_s 0 dc 0.6 ac 0.5
rop op_s op 50
von on_s 0 dc 0.6 ac 0.5 180
ron on_s on 50
vvgp vgp_s 0 dc 0.6 ac 0
rvgp vgp_s vgp 1
vvgn vgn_s 0 dc 0.6 ac 0
rvgn vgn_s vgn 1
rinp vref inp 50
rinn vref inn 50
xint1 inp inn op on op on vgp vgn vdda vdda vref ib1 trim0 trim1 trim2 trim3 rst tsel atn atp en vdda 0 integ1
catp atp 0 2p
catn atn 0 2p

* switched-off bottom plates float, as in trim.sp
.option rshunt=1e11

.control
ac lin 1 10meg 10meg
let half = (v(op) - v(on))/2
let cp = imag(i(vvgp)/half)/(2*pi*10e6)
let cn = imag(i(vvgn)/half)/(-2*pi*10e6)
print cp cn
.endc
.end
