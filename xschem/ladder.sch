v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch  reference ladder, threshold and vcm taps} -100 -1040 0 0 0.4 0.4 {}
C {devices/iopin.sym} 200 -920 0 0 {name=p0 lab=vrefp}
C {devices/iopin.sym} 200 -80 0 0 {name=p1 lab=vrefn}
C {devices/opin.sym} 520 -500 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} 640 -600 0 0 {name=p3 lab=thp}
C {devices/opin.sym} 400 -400 0 0 {name=p4 lab=thn}
C {devices/iopin.sym} 60 -40 0 1 {name=p5 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 -850 0 0 {name=R1
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -750 0 0 {name=R2
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -650 0 0 {name=R3
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -550 0 0 {name=R4
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -450 0 0 {name=R5
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -350 0 0 {name=R6
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -250 0 0 {name=R7
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=R8
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -450 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -550 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -350 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 180 -850 140 -850 {lab=vssa}
T {unit 5k, 8 units for 40k and 15 uA, ratio 3:1:1:3} 300 -860 0 0 0.2 0.2 {}
N 200 -820 200 -780 {lab=tap1}
C {devices/lab_wire.sym} 200 -800 0 0 {name=l1 lab=tap1}
N 180 -750 140 -750 {lab=vssa}
T {unit 5k} 300 -760 0 0 0.2 0.2 {}
N 200 -720 200 -680 {lab=tap2}
C {devices/lab_wire.sym} 200 -700 0 0 {name=l2 lab=tap2}
N 180 -650 140 -650 {lab=vssa}
T {unit 5k} 300 -660 0 0 0.2 0.2 {}
N 200 -620 200 -580 {lab=thp}
N 180 -550 140 -550 {lab=vssa}
T {unit 5k} 300 -560 0 0 0.2 0.2 {}
N 200 -520 200 -480 {lab=vcm}
N 180 -450 140 -450 {lab=vssa}
T {unit 5k} 300 -460 0 0 0.2 0.2 {}
N 200 -420 200 -380 {lab=thn}
N 180 -350 140 -350 {lab=vssa}
T {unit 5k} 300 -360 0 0 0.2 0.2 {}
N 200 -320 200 -280 {lab=tap3}
C {devices/lab_wire.sym} 200 -300 0 0 {name=l3 lab=tap3}
N 180 -250 140 -250 {lab=vssa}
T {unit 5k} 300 -260 0 0 0.2 0.2 {}
N 200 -220 200 -180 {lab=tap4}
C {devices/lab_wire.sym} 200 -200 0 0 {name=l4 lab=tap4}
N 180 -150 140 -150 {lab=vssa}
T {unit 5k} 300 -160 0 0 0.2 0.2 {}
N 200 -880 200 -920 {lab=vrefp}
N 200 -120 200 -80 {lab=vrefn}
N 140 -850 140 -750 {lab=vssa}
N 140 -750 140 -650 {lab=vssa}
N 140 -650 140 -550 {lab=vssa}
N 140 -550 140 -450 {lab=vssa}
N 140 -450 140 -350 {lab=vssa}
N 140 -350 140 -250 {lab=vssa}
N 140 -250 140 -150 {lab=vssa}
N 140 -150 140 -40 {lab=vssa}
N 200 -400 400 -400 {lab=thn}
N 400 -400 400 -380 {lab=thn}
N 400 -320 400 -40 {lab=vssa}
T {thn decoupling, 1.8 pF against comparator kickback} 800 -360 0 0 0.2 0.2 {}
N 200 -500 520 -500 {lab=vcm}
N 520 -500 520 -480 {lab=vcm}
N 520 -420 520 -40 {lab=vssa}
T {vcm decoupling, 8 x 1.8 pF, a 20 fC kick is within 1 mV after 70 ns} 800 -460 0 0 0.2 0.2 {}
N 200 -600 640 -600 {lab=thp}
N 640 -600 640 -580 {lab=thp}
N 640 -520 640 -40 {lab=vssa}
T {thp decoupling, 1.8 pF against comparator kickback} 800 -560 0 0 0.2 0.2 {}
N 60 -40 140 -40 {lab=vssa}
N 140 -40 400 -40 {lab=vssa}
N 400 -40 520 -40 {lab=vssa}
N 520 -40 640 -40 {lab=vssa}
