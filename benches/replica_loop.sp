replica loop stability, loop broken at rpo/rpi with a tian probe
vdd vdda 0 {vdd}
vsb sb 0 {vdd}
rsb sb vddb 1
vr vr 0 0.6
rvr vr vref 100
cvr vref 0 100p
ven bias_en 0 {vdd}
vfc fast_charge 0 0
vde dac_en 0 {vdd}

xb vddb 0 vref bias_en fast_charge dac_en ib1 ib2 dbp dbpc dbnc dbn rpo rpi bias
vtian rpo rpi dc 0 ac 0
itian 0 rpo dc 0 ac 0

* integrator bias diodes
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* both dacs at the virtual grounds and the ladder
xd vdda 0 dbp dbpc dbnc dbn vdda vdda vdda vdda 0 0 0 0 0 0 0 vdda vdda vdda dp dn dac
xd0 vdda 0 dbp dbpc dbnc dbn vdda vdda vdda vdda 0 0 0 0 0 0 0 vdda vdda vdda d0p d0n dac0
xlad vdda 0 vref dbp dbn tp3 tp2 tp1 t0 tm1 tm2 tm3 ladder
vcm cm 0 0.6
rdp dp cm 10
rdn dn cm 10
rd0p d0p cm 4k
rd0n d0n cm 4k

.control
save rpo rpi vtian#branch
op
alter vtian acmag=1
alter itian acmag=0
ac dec 40 1k 1g
alter vtian acmag=0
alter itian acmag=1
ac dec 40 1k 1g

* middlebrook: voltage and current return ratios
let tv = -ac1.v(rpo)/ac1.v(rpi)
let iy = ac2.i(vtian)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ugb when tmag=1 fall=1
meas ac phu find tph at=ugb
let pm_deg = 180 + phu
let ugb_mhz = ugb/1e6
let gain_db = db(tmag[0])
print pm_deg ugb_mhz gain_db
.endc
.end
