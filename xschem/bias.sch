v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  bias mirror and input common-mode replica} 0 -220 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -160 0 0 {name=p0 lab=ibias}
C {devices/opin.sym} 40 -140 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} 40 -120 0 0 {name=p2 lab=vbnc}
C {devices/opin.sym} 40 -100 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} 40 -80 0 0 {name=p4 lab=vbcm}
C {devices/opin.sym} 40 -60 0 0 {name=p5 lab=vcmi}
C {devices/iopin.sym} 40 -40 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} 40 -20 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 70 0 1 {name=lM1d lab=ibias}
C {devices/lab_pin.sym} 180 100 0 0 {name=lM1g lab=ibias}
C {devices/lab_pin.sym} 220 130 0 1 {name=lM1s lab=vssa}
C {devices/lab_pin.sym} 220 100 0 1 {name=lM1b lab=vssa}
T {input diode, 6.4 um, so every mirror carries 1.25 times its 8 um current, for settling on the drawn core} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 260 0 0 {name=R1
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 230 0 1 {name=lR1p lab=ibias}
C {devices/lab_pin.sym} 200 290 0 1 {name=lR1n lab=vbn}
C {devices/lab_pin.sym} 180 260 0 0 {name=lR1b lab=vssa}
T {tail gate filter, about 40 kOhm} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 390 0 1 {name=lC1a lab=vssa}
C {devices/lab_pin.sym} 200 450 0 1 {name=lC1b lab=vbn}
T {tail gate filter, 0.8 pF} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 550 0 1 {name=lM2d lab=vbcm}
C {devices/lab_pin.sym} 180 580 0 0 {name=lM2g lab=vbn}
C {devices/lab_pin.sym} 220 610 0 1 {name=lM2s lab=vssa}
C {devices/lab_pin.sym} 220 580 0 1 {name=lM2b lab=vssa}
T {load replica sink, 10 uA} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=M3
L=0.5
W=3.5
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
C {devices/lab_pin.sym} 220 710 0 1 {name=lM3s lab=ycm}
C {devices/lab_pin.sym} 180 740 0 0 {name=lM3g lab=vbpc}
C {devices/lab_pin.sym} 220 770 0 1 {name=lM3d lab=vbcm}
C {devices/lab_pin.sym} 220 740 0 1 {name=lM3b lab=vdda}
T {p cascode replica at the OTA density} 260 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M4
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
C {devices/lab_pin.sym} 220 870 0 1 {name=lM4s lab=vdda}
C {devices/lab_pin.sym} 180 900 0 0 {name=lM4g lab=vbcm}
C {devices/lab_pin.sym} 220 930 0 1 {name=lM4d lab=ycm}
C {devices/lab_pin.sym} 220 900 0 1 {name=lM4b lab=vdda}
T {load replica at the OTA density, gives vbcm} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=M5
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
C {devices/lab_pin.sym} 220 1030 0 1 {name=lM5d lab=vbpc}
C {devices/lab_pin.sym} 180 1060 0 0 {name=lM5g lab=vbn}
C {devices/lab_pin.sym} 220 1090 0 1 {name=lM5s lab=vssa}
C {devices/lab_pin.sym} 220 1060 0 1 {name=lM5b lab=vssa}
T {p cascode bias sink, 5 uA} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1220 0 0 {name=M6
L=2
W=1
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
C {devices/lab_pin.sym} 220 1190 0 1 {name=lM6s lab=vdda}
C {devices/lab_pin.sym} 180 1220 0 0 {name=lM6g lab=vbpc}
C {devices/lab_pin.sym} 220 1250 0 1 {name=lM6d lab=vbpc}
C {devices/lab_pin.sym} 220 1220 0 1 {name=lM6b lab=vdda}
T {p cascode bias diode, weak to leave about 0.25 V across the load} 260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M7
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
C {devices/lab_pin.sym} 640 70 0 1 {name=lM7s lab=vdda}
C {devices/lab_pin.sym} 600 100 0 0 {name=lM7g lab=vbcm}
C {devices/lab_pin.sym} 640 130 0 1 {name=lM7d lab=yr}
C {devices/lab_pin.sym} 640 100 0 1 {name=lM7b lab=vdda}
T {replica source, 10 uA from the load replica} 680 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M8
L=0.5
W=3.5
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
C {devices/lab_pin.sym} 640 230 0 1 {name=lM8s lab=yr}
C {devices/lab_pin.sym} 600 260 0 0 {name=lM8g lab=vbpc}
C {devices/lab_pin.sym} 640 290 0 1 {name=lM8d lab=vbnc}
C {devices/lab_pin.sym} 640 260 0 1 {name=lM8b lab=vdda}
T {replica source cascode} 680 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 420 0 0 {name=R2
W=0.35
L=26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 390 0 1 {name=lR2p lab=vbnc}
C {devices/lab_pin.sym} 620 450 0 1 {name=lR2n lab=vcmi}
C {devices/lab_pin.sym} 600 420 0 0 {name=lR2b lab=vssa}
T {n cascode gate about 0.33 V over vcmi, lower for swing at ff_hot on the drawn core} 680 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 580 0 0 {name=M9
L=1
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
C {devices/lab_pin.sym} 640 550 0 1 {name=lM9d lab=vcmi}
C {devices/lab_pin.sym} 600 580 0 0 {name=lM9g lab=vcmi}
C {devices/lab_pin.sym} 640 610 0 1 {name=lM9s lab=xr}
C {devices/lab_pin.sym} 640 580 0 1 {name=lM9b lab=vssa}
T {input pair replica at the OTA density} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 740 0 0 {name=R3
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 710 0 1 {name=lR3p lab=xr}
C {devices/lab_pin.sym} 620 770 0 1 {name=lR3n lab=vssa}
C {devices/lab_pin.sym} 600 740 0 0 {name=lR3b lab=vssa}
T {tail Vds about 0.19 V, shorter slows settling at ss_cold} 680 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 900 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=lC2a lab=vssa}
C {devices/lab_pin.sym} 620 930 0 1 {name=lC2b lab=vcmi}
T {vcmi decoupling, 2 pF against top-plate kicks} 680 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1060 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 1 {name=lC3a lab=vssa}
C {devices/lab_pin.sym} 620 1090 0 1 {name=lC3b lab=vbnc}
T {cascode gate decoupling, 0.5 pF} 680 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1220 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1190 0 1 {name=lC4a lab=vdda}
C {devices/lab_pin.sym} 620 1250 0 1 {name=lC4b lab=vbpc}
T {cascode gate decoupling, 0.5 pF} 680 1210 0 0 0.2 0.2 {}
