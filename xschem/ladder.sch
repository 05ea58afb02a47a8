v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch  reference ladder, threshold and vcm taps} 0 -1200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -1100 0 0 {name=p0 lab=vrefp}
C {devices/iopin.sym} 40 -1080 0 0 {name=p1 lab=vrefn}
C {devices/opin.sym} 40 -1060 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} 40 -1040 0 0 {name=p3 lab=thp}
C {devices/opin.sym} 40 -1020 0 0 {name=p4 lab=thn}
C {devices/iopin.sym} 40 -1000 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 -900 0 0 {name=R1
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -930 0 1 {name=l0 lab=vrefp}
C {devices/lab_pin.sym} 200 -870 0 1 {name=l1 lab=tap1}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l2 lab=vssa}
T {unit 5k, 8 units for 40k and 15 uA, ratio 3:1:1:3} 270 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R2
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -830 0 1 {name=l3 lab=tap1}
C {devices/lab_pin.sym} 200 -770 0 1 {name=l4 lab=tap2}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l5 lab=vssa}
T {unit 5k} 270 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -700 0 0 {name=R3
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -730 0 1 {name=l6 lab=tap2}
C {devices/lab_pin.sym} 200 -670 0 1 {name=l7 lab=thp}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l8 lab=vssa}
T {unit 5k} 270 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=R4
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l9 lab=thp}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l11 lab=vssa}
T {unit 5k} 270 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=R5
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l13 lab=thn}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l14 lab=vssa}
T {unit 5k} 270 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R6
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l15 lab=thn}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l16 lab=tap3}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l17 lab=vssa}
T {unit 5k} 270 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R7
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l18 lab=tap3}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l19 lab=tap4}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l20 lab=vssa}
T {unit 5k} 270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R8
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l21 lab=tap4}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l22 lab=vrefn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l23 lab=vssa}
T {unit 5k} 270 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -900 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -930 0 1 {name=l24 lab=vcm}
C {devices/lab_pin.sym} 700 -870 0 1 {name=l25 lab=vssa}
T {vcm decoupling, 8 x 1.8 pF, a 20 fC kick is within 1 mV after 70 ns} 770 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -700 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l26 lab=thp}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l27 lab=vssa}
T {thp decoupling, 1.8 pF against comparator kickback} 770 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l28 lab=thn}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l29 lab=vssa}
T {thn decoupling, 1.8 pF against comparator kickback} 770 -510 0 0 0.2 0.2 {}
