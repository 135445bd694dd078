v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ra = 7.53k, rb = 8.53k from the loop refit (4k in parallel), l set from a simulation of rppd} 0 -120 0 0 0.3 0.3 {}
T {wire load: qp and qn each run about 150 um past the seven comparators and dac0} 0 -90 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=x1p}
C {devices/iopin.sym} 0 280 0 1 {name=p2 lab=x1n}
C {devices/iopin.sym} 0 80 0 1 {name=p3 lab=x2p}
C {devices/iopin.sym} 0 200 0 1 {name=p4 lab=x2n}
C {devices/iopin.sym} 420 0 0 0 {name=p5 lab=qp}
C {devices/iopin.sym} 420 280 0 0 {name=p6 lab=qn}
C {devices/iopin.sym} 420 140 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/rppd.sym} 100 0 3 0 {name=Rap w=1e-6 l=29.04e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 0 0 70 0 {}
N 130 0 200 0 {}
T {x1 weight} 70 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 80 3 0 {name=Rbp w=1e-6 l=32.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 0 80 70 80 {}
N 130 80 200 80 {}
N 200 80 200 0 {}
T {x2 weight} 70 40 0 0 0.25 0.25 {}
N 200 0 300 0 {}
N 300 0 420 0 {}
C {sg13g2_pr/cap_cpara.sym} 300 60 0 0 {name=Cwp model=cparasitic C=20f spiceprefix=X}
N 300 0 300 30 {}
T {150 um of route} 360 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 200 3 0 {name=Rbn w=1e-6 l=32.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 0 200 70 200 {}
N 130 200 200 200 {}
T {x2 weight} 70 220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 280 3 0 {name=Ran w=1e-6 l=29.04e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 0 280 70 280 {}
N 130 280 200 280 {}
N 200 200 200 280 {}
T {x1 weight} 70 300 0 0 0.25 0.25 {}
N 200 280 300 280 {}
N 300 280 420 280 {}
C {sg13g2_pr/cap_cpara.sym} 300 220 2 0 {name=Cwn model=cparasitic C=20f spiceprefix=X}
N 300 280 300 250 {}
T {150 um of route} 360 220 0 0 0.25 0.25 {}
N 300 90 300 140 {}
N 300 140 300 190 {}
N 300 140 420 140 {}
