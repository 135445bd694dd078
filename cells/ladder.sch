v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {10 uA = 1.75 dac units, mirrored from the dac lines} 0 -760 0 0 0.3 0.3 {}
T {source and sink keep the dac unit length so the ratio holds over corners} 0 -730 0 0 0.3 0.3 {}
T {sink 8u, not 8.75u: its drain sits 0.15 V above the dac sink and draws more} 0 -700 0 0 0.3 0.3 {}
T {rseg = 2.44k, 0.855 of 4 rrep / (21 x 1.75), the threshold scale of the loop refit} 0 -670 0 0 0.3 0.3 {}
T {vref takes the difference between source and sink} 0 -640 0 0 0.3 0.3 {}
T {each gate pair sees 14k (string and ri) and 10 fF, as qp and qn do per pair of their seven gates,} 0 -610 0 0 0.3 0.3 {}
T {so the kickback moves both pairs of a comparator to one common mode} 0 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} 200 -460 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} 200 460 0 1 {name=p2 lab=vssa}
C {devices/iopin.sym} 200 0 0 1 {name=p3 lab=vref}
C {devices/iopin.sym} 200 -400 0 1 {name=p4 lab=dbp}
C {devices/iopin.sym} 200 400 0 1 {name=p5 lab=dbn}
C {devices/iopin.sym} 800 -340 0 0 {name=p6 lab=tp3}
C {devices/iopin.sym} 800 -230 0 0 {name=p7 lab=tp2}
C {devices/iopin.sym} 800 -130 0 0 {name=p8 lab=tp1}
C {devices/iopin.sym} 800 0 0 0 {name=p9 lab=t0}
C {devices/iopin.sym} 800 130 0 0 {name=p10 lab=tm1}
C {devices/iopin.sym} 800 230 0 0 {name=p11 lab=tm2}
C {devices/iopin.sym} 800 340 0 0 {name=p12 lab=tm3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP1 l=6u w=27.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -460 320 -460 {}
N 320 -460 320 -430 {}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 lab=vdda}
N 200 -400 280 -400 {}
N 320 -370 320 -340 {}
N 320 -340 320 -310 {}
T {source, 1.75 dac units} 400 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN1 l=20u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 340 320 370 {}
N 200 400 280 400 {}
N 320 430 320 460 {}
N 320 460 200 460 {}
C {devices/lab_pin.sym} 320 400 0 1 {name=l8 lab=vssa}
T {sink, 8u for its higher drain} 400 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 -280 0 0 {name=R1 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 320 -250 320 -230 {}
N 320 -230 320 -210 {}
C {sg13g2_pr/rppd.sym} 320 -180 0 0 {name=R2 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 320 -150 320 -130 {}
N 320 -130 320 -110 {}
C {sg13g2_pr/rppd.sym} 320 -80 0 0 {name=R3 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 320 -50 320 0 {}
N 320 0 320 50 {}
C {sg13g2_pr/rppd.sym} 320 80 0 0 {name=R4 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 320 110 320 130 {}
N 320 130 320 150 {}
C {sg13g2_pr/rppd.sym} 320 180 0 0 {name=R5 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 320 210 320 230 {}
N 320 230 320 250 {}
C {sg13g2_pr/rppd.sym} 320 280 0 0 {name=R6 w=1e-6 l=9.23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 320 310 320 340 {}
T {rseg} 240 -290 0 0 0.25 0.25 {}
T {rseg} 240 -190 0 0 0.25 0.25 {}
T {rseg} 240 -90 0 0 0.25 0.25 {}
T {rseg} 240 70 0 0 0.25 0.25 {}
T {rseg} 240 170 0 0 0.25 0.25 {}
T {rseg} 240 270 0 0 0.25 0.25 {}
N 200 0 320 0 {}
N 320 -340 450 -340 {}
N 450 -340 570 -340 {}
C {devices/lab_wire.sym} 400 -340 0 0 {name=l3 lab=s3p}
N 320 -230 450 -230 {}
N 450 -230 570 -230 {}
C {devices/lab_wire.sym} 400 -230 0 0 {name=l10 lab=s2p}
N 320 -130 450 -130 {}
N 450 -130 570 -130 {}
C {devices/lab_wire.sym} 400 -130 0 0 {name=l12 lab=s1p}
N 320 0 570 0 {}
N 320 130 450 130 {}
N 450 130 570 130 {}
C {devices/lab_wire.sym} 400 130 0 0 {name=l16 lab=s1m}
N 320 230 450 230 {}
N 450 230 570 230 {}
C {devices/lab_wire.sym} 400 230 0 0 {name=l18 lab=s2m}
N 320 340 450 340 {}
N 450 340 570 340 {}
C {devices/lab_wire.sym} 400 340 0 0 {name=l5 lab=s3m}
C {sg13g2_pr/cap_cpara.sym} 450 -310 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 -280 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 -170 0 0 {name=l38 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 -100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 -70 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 160 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 190 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 260 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 290 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 370 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 400 0 0 {name=l46 lab=vssa}
T {tap wiring} 440 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -340 3 0 {name=RI1 w=1e-6 l=25.71e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -230 3 0 {name=RI2 w=1e-6 l=35.21e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -130 3 0 {name=RI3 w=1e-6 l=44.72e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 3 0 {name=RI4 w=1e-6 l=54.22e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 130 3 0 {name=RI5 w=1e-6 l=44.72e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 230 3 0 {name=RI6 w=1e-6 l=35.21e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 340 3 0 {name=RI7 w=1e-6 l=25.71e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
T {ri: string plus ri = 14k at every tap} 560 -420 0 0 0.25 0.25 {}
N 630 -340 720 -340 {}
N 720 -340 800 -340 {}
N 630 -230 720 -230 {}
N 720 -230 800 -230 {}
N 630 -130 720 -130 {}
N 720 -130 800 -130 {}
N 630 0 720 0 {}
N 720 0 800 0 {}
N 630 130 720 130 {}
N 720 130 800 130 {}
N 630 230 720 230 {}
N 720 230 800 230 {}
N 630 340 720 340 {}
N 720 340 800 340 {}
C {sg13g2_pr/cap_cpara.sym} 720 -310 0 0 {name=CI1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 -200 0 0 {name=CI2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l50 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 -100 0 0 {name=CI3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 30 0 0 {name=CI4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 60 0 0 {name=l54 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 160 0 0 {name=CI5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 260 0 0 {name=CI6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l58 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 370 0 0 {name=CI7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 400 0 0 {name=l60 lab=vssa}
T {10 ff per gate pair} 700 420 0 0 0.25 0.25 {}
