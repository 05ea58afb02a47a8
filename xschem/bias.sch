v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  bias mirror and input common-mode replica} -200 -840 0 0 0.4 0.4 {}
C {devices/iopin.sym} 160 -440 0 1 {name=p0 lab=ibias}
C {devices/opin.sym} 700 -340 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} 2100 -440 0 0 {name=p2 lab=vbnc}
C {devices/opin.sym} 840 -440 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} 1480 -440 0 0 {name=p4 lab=vbcm}
C {devices/opin.sym} 1980 -320 0 0 {name=p5 lab=vcmi}
C {devices/iopin.sym} 160 -720 0 1 {name=p6 lab=vdda}
C {devices/iopin.sym} 160 0 0 1 {name=p7 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 320 -260 0 1 {name=M1
L=1
W=6.4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 480 -410 0 0 {name=R1
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 640 -410 0 0 {name=R4
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -410 0 0 {name=l18 lab=vssa}
C {devices/lab_wire.sym} 560 -260 0 0 {name=l20 lab=vbm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -310 2 1 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -280 0 1 {name=l19 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -200 2 1 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -260 0 0 {name=M2
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -500 0 0 {name=M3
L=0.5
W=10.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -620 0 1 {name=M4
L=1
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 740 -260 0 0 {name=M5
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 740 -620 0 0 {name=M6
L=2
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -620 0 0 {name=M7
L=1
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -500 0 0 {name=M8
L=0.5
W=10.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1760 -380 0 0 {name=R2
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -260 0 0 {name=M9
L=0.7
W=17.4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1760 -140 0 0 {name=R3
W=0.35
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -250 2 1 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -370 2 1 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -590 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 160 -440 300 -440 {lab=ibias}
N 300 -440 300 -340 {lab=ibias}
N 300 -340 300 -290 {lab=ibias}
N 340 -260 360 -260 {lab=ibias}
N 360 -260 360 -340 {lab=ibias}
N 360 -340 300 -340 {lab=ibias}
N 300 -440 480 -440 {lab=ibias}
N 480 -440 640 -440 {lab=ibias}
N 640 -380 640 -340 {lab=vbn}
N 640 -340 700 -340 {lab=vbn}
N 620 -410 600 -410 {lab=vssa}
N 480 -380 480 -320 {lab=vbm}
N 480 -320 480 -260 {lab=vbm}
N 480 -260 480 -230 {lab=vbm}
N 480 -260 720 -260 {lab=vbm}
N 720 -620 700 -620 {lab=vbpc}
N 700 -620 700 -560 {lab=vbpc}
N 700 -560 760 -560 {lab=vbpc}
N 760 -590 760 -560 {lab=vbpc}
N 760 -560 760 -500 {lab=vbpc}
N 760 -500 760 -440 {lab=vbpc}
N 760 -440 760 -290 {lab=vbpc}
N 760 -560 940 -560 {lab=vbpc}
N 760 -440 840 -440 {lab=vbpc}
N 760 -500 1220 -500 {lab=vbpc}
N 1260 -590 1260 -530 {lab=ycm}
C {devices/lab_wire.sym} 1260 -560 0 0 {name=l1 lab=ycm}
N 1260 -470 1260 -440 {lab=vbcm}
N 1260 -440 1260 -290 {lab=vbcm}
N 1260 -440 1420 -440 {lab=vbcm}
N 1420 -440 1420 -620 {lab=vbcm}
N 1300 -620 1420 -620 {lab=vbcm}
N 1420 -620 1720 -620 {lab=vbcm}
N 1420 -440 1480 -440 {lab=vbcm}
N 1220 -260 1180 -260 {lab=vbm}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l2 lab=vbm}
N 1720 -500 1680 -500 {lab=vbpc}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l3 lab=vbpc}
N 1760 -590 1760 -530 {lab=yr}
C {devices/lab_wire.sym} 1760 -560 0 0 {name=l4 lab=yr}
N 1760 -470 1760 -440 {lab=vbnc}
N 1760 -440 1760 -410 {lab=vbnc}
N 1760 -350 1760 -320 {lab=vcmi}
N 1760 -320 1760 -290 {lab=vcmi}
N 1720 -260 1700 -260 {lab=vcmi}
N 1700 -260 1700 -320 {lab=vcmi}
N 1700 -320 1760 -320 {lab=vcmi}
N 1760 -230 1760 -170 {lab=xr}
C {devices/lab_wire.sym} 1760 -200 0 0 {name=l5 lab=xr}
N 1980 -320 1980 -280 {lab=vcmi}
N 2100 -440 2100 -400 {lab=vbnc}
N 1760 -320 1980 -320 {lab=vcmi}
N 1760 -440 2100 -440 {lab=vbnc}
N 160 -720 760 -720 {lab=vdda}
N 760 -720 940 -720 {lab=vdda}
N 940 -720 1260 -720 {lab=vdda}
N 1260 -720 1760 -720 {lab=vdda}
N 760 -650 760 -720 {lab=vdda}
N 940 -620 940 -720 {lab=vdda}
N 1260 -650 1260 -720 {lab=vdda}
N 1760 -650 1760 -720 {lab=vdda}
N 160 0 300 0 {lab=vssa}
N 300 0 480 0 {lab=vssa}
N 480 0 760 0 {lab=vssa}
N 760 0 1260 0 {lab=vssa}
N 1260 0 1760 0 {lab=vssa}
N 1760 0 1980 0 {lab=vssa}
N 1980 0 2100 0 {lab=vssa}
N 300 -230 300 0 {lab=vssa}
N 480 -170 480 0 {lab=vssa}
N 760 -230 760 0 {lab=vssa}
N 1260 -230 1260 0 {lab=vssa}
N 1760 -110 1760 0 {lab=vssa}
N 1980 -220 1980 0 {lab=vssa}
N 2100 -340 2100 0 {lab=vssa}
N 300 -260 210 -260 {lab=vssa}
C {devices/lab_pin.sym} 210 -260 0 0 {name=l6 lab=vssa}
N 760 -620 850 -620 {lab=vdda}
C {devices/lab_pin.sym} 850 -620 0 1 {name=l7 lab=vdda}
N 760 -260 850 -260 {lab=vssa}
C {devices/lab_pin.sym} 850 -260 0 1 {name=l8 lab=vssa}
N 1260 -620 1170 -620 {lab=vdda}
C {devices/lab_pin.sym} 1170 -620 0 0 {name=l9 lab=vdda}
N 1260 -500 1350 -500 {lab=vdda}
C {devices/lab_pin.sym} 1350 -500 0 1 {name=l10 lab=vdda}
N 1260 -260 1350 -260 {lab=vssa}
C {devices/lab_pin.sym} 1350 -260 0 1 {name=l11 lab=vssa}
N 1760 -620 1850 -620 {lab=vdda}
C {devices/lab_pin.sym} 1850 -620 0 1 {name=l12 lab=vdda}
N 1760 -500 1850 -500 {lab=vdda}
C {devices/lab_pin.sym} 1850 -500 0 1 {name=l13 lab=vdda}
N 1760 -260 1850 -260 {lab=vssa}
C {devices/lab_pin.sym} 1850 -260 0 1 {name=l14 lab=vssa}
N 460 -410 420 -410 {lab=vssa}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l15 lab=vssa}
N 1740 -380 1700 -380 {lab=vssa}
C {devices/lab_pin.sym} 1700 -380 0 0 {name=l16 lab=vssa}
N 1740 -140 1700 -140 {lab=vssa}
C {devices/lab_pin.sym} 1700 -140 0 0 {name=l17 lab=vssa}
T {input diode, 6.4 um, so every mirror carries 1.25 times its 8 um current, for settling on the drawn core} 165 -275 0 1 0.2 0.2 {}
T {mirror gate filter, about 40 kOhm} 470 -480 0 1 0.2 0.2 {}
T {mirror gate filter, 0.8 pF} 500 -150 0 0 0.2 0.2 {}
T {cmfb refresh level, filtered apart from the mirrors so refresh charge never moves them} 720 -390 0 0 0.2 0.2 {}
T {p cascode bias diode, 7/2, raises vbpc so the loads run in triode at a small drain-source voltage} 680 -640 0 1 0.2 0.2 {}
T {p cascode bias sink, 5 uA} 700 -285 0 1 0.2 0.2 {}
T {cascode gate decoupling, 0.5 pF} 960 -545 0 0 0.2 0.2 {}
T {load replica at the OTA density, gives vbcm} 1440 -650 0 0 0.2 0.2 {}
T {p cascode replica at the OTA density} 1440 -525 0 0 0.2 0.2 {}
T {load replica sink, 10 uA} 1420 -275 0 0 0.2 0.2 {}
T {replica source, 10 uA from the load replica} 2260 -630 0 0 0.2 0.2 {}
T {replica source cascode at the OTA density} 2260 -510 0 0 0.2 0.2 {}
T {n cascode gate over vcmi, 22 um, lower costs settling at ss_hot and higher costs swing there} 2260 -390 0 0 0.2 0.2 {}
T {input pair replica at the OTA density} 2260 -270 0 0 0.2 0.2 {}
T {tail Vds, 11 um, low to leave the n cascode room at the bottom of the swing} 2260 -150 0 0 0.2 0.2 {}
T {vcmi decoupling, 2 pF against top-plate kicks} 2120 -225 0 0 0.2 0.2 {}
T {cascode gate decoupling, 0.5 pF} 2120 -320 0 0 0.2 0.2 {}
