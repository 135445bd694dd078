v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ra = 7.53k, rb = 8.53k from the loop refit (4k in parallel), l set from a simulation of rppd} 0 -260 0 0 0.3 0.3 {}
T {wire load: qp and qn each run about 150 um past the seven comparators and dac0} 0 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=x1p}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=x1n}
C {devices/iopin.sym} 0 -140 0 0 {name=p3 lab=x2p}
C {devices/iopin.sym} 0 -120 0 0 {name=p4 lab=x2n}
C {devices/iopin.sym} 0 -100 0 0 {name=p5 lab=qp}
C {devices/iopin.sym} 0 -80 0 0 {name=p6 lab=qn}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rap w=1e-6 l=29.04e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=x1p}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rbp w=1e-6 l=32.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=x2p}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=qp}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Ran w=1e-6 l=29.04e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=x1n}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=qn}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=Rbn w=1e-6 l=32.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=x2n}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=qn}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=Cwp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=qp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=Cwn model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l11 lab=qn}
C {devices/lab_pin.sym} 700 30 0 0 {name=l12 lab=vssa}
