first integrator input-referred offset of one mismatch sample, held in reset as a follower
.include trim_code.inc

* supply and reference through their source resistance
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
vrs vref_s 0 0.6
rref vref_s vref 50
cref vref 0 100p

* bias with the dacs parked, as in trim mode
xbias vdda 0 vref vdda 0 0 ib1 ib2 dbp dbpc dbnc dbn replica replica bias
xl2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
vhi hi 0 {vdd}
xdac vdda 0 dbp dbpc dbnc dbn hi hi hi hi 0 0 0 0 0 0 0 hi hi hi vgp vgn dac

* in reset the outputs sit on the virtual grounds, whose difference is then the offset
vin in_s 0 0.6
rinp in_s inp 50
rinn in_s inn 50
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
xint1 inp inn o1p o1n o1p o1n vgp vgn cm1 cm1 vref ib1 trim0 trim1 trim2 trim3 vdda 0 atn atp vdda vdda 0 integ1
catp atp 0 1p
catn atn 0 1p

* the plates of integ1's switched-off trim capacitors are held only by leakage, and the
* operating point finds no reference for them without a 100 Gohm shunt on every node
.option rshunt=1e11

.control
op
let vos_mv = (v(vgp) - v(vgn))*1e3
let cm_mv = (v(o1p) + v(o1n))/2*1e3
print vos_mv cm_mv
.endc
.end
