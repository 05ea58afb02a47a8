v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  telescopic cascode OTA, NMOS input} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} 40 -180 0 0 {name=p1 lab=inn}
C {devices/opin.sym} 40 -160 0 0 {name=p2 lab=outp}
C {devices/opin.sym} 40 -140 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} 40 -120 0 0 {name=p4 lab=vcmfb}
C {devices/ipin.sym} 40 -100 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 -80 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} 40 -60 0 0 {name=p7 lab=vbpc}
C {devices/iopin.sym} 40 -40 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} 40 -20 0 0 {name=p9 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1
L=1
W=92
nf=8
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
C {devices/lab_pin.sym} 220 70 0 1 {name=lM1d lab=tail}
C {devices/lab_pin.sym} 180 100 0 0 {name=lM1g lab=vbn}
C {devices/lab_pin.sym} 220 130 0 1 {name=lM1s lab=vssa}
C {devices/lab_pin.sym} 220 100 0 1 {name=lM1b lab=vssa}
T {tail, 11.5 x the bias diode for 115 uA} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M2
L=1
W=100
nf=10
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
C {devices/lab_pin.sym} 220 230 0 1 {name=lM2d lab=xn}
C {devices/lab_pin.sym} 180 260 0 0 {name=lM2g lab=inp}
C {devices/lab_pin.sym} 220 290 0 1 {name=lM2s lab=tail}
C {devices/lab_pin.sym} 220 260 0 1 {name=lM2b lab=vssa}
T {input pair, W/L 100/1 for 1 mV offset sigma} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M3
L=1
W=100
nf=10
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
C {devices/lab_pin.sym} 220 390 0 1 {name=lM3d lab=xp}
C {devices/lab_pin.sym} 180 420 0 0 {name=lM3g lab=inn}
C {devices/lab_pin.sym} 220 450 0 1 {name=lM3s lab=tail}
C {devices/lab_pin.sym} 220 420 0 1 {name=lM3b lab=vssa}
T {input pair, W/L 100/1 for 1 mV offset sigma} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=M4
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 220 550 0 1 {name=lM4d lab=outn}
C {devices/lab_pin.sym} 180 580 0 0 {name=lM4g lab=vbnc}
C {devices/lab_pin.sym} 220 610 0 1 {name=lM4s lab=xn}
C {devices/lab_pin.sym} 220 580 0 1 {name=lM4b lab=vssa}
T {n cascode, short L for a fast pole at the pair drain} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=M5
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 220 710 0 1 {name=lM5d lab=outp}
C {devices/lab_pin.sym} 180 740 0 0 {name=lM5g lab=vbnc}
C {devices/lab_pin.sym} 220 770 0 1 {name=lM5s lab=xp}
C {devices/lab_pin.sym} 220 740 0 1 {name=lM5b lab=vssa}
T {n cascode, short L for a fast pole at the pair drain} 260 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M6
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 220 870 0 1 {name=lM6s lab=yn}
C {devices/lab_pin.sym} 180 900 0 0 {name=lM6g lab=vbpc}
C {devices/lab_pin.sym} 220 930 0 1 {name=lM6d lab=outn}
C {devices/lab_pin.sym} 220 900 0 1 {name=lM6b lab=vdda}
T {p cascode, sized with the n cascode} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1060 0 0 {name=M7
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 220 1030 0 1 {name=lM7s lab=yp}
C {devices/lab_pin.sym} 180 1060 0 0 {name=lM7g lab=vbpc}
C {devices/lab_pin.sym} 220 1090 0 1 {name=lM7d lab=outp}
C {devices/lab_pin.sym} 220 1060 0 1 {name=lM7b lab=vdda}
T {p cascode, sized with the n cascode} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1220 0 0 {name=M8
L=1
W=30
nf=6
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
C {devices/lab_pin.sym} 220 1190 0 1 {name=lM8s lab=vdda}
C {devices/lab_pin.sym} 180 1220 0 0 {name=lM8g lab=vcmfb}
C {devices/lab_pin.sym} 220 1250 0 1 {name=lM8d lab=yn}
C {devices/lab_pin.sym} 220 1220 0 1 {name=lM8b lab=vdda}
T {load, L 1 and about 0.2 V overdrive for low offset and noise} 260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M9
L=1
W=30
nf=6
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
C {devices/lab_pin.sym} 640 70 0 1 {name=lM9s lab=vdda}
C {devices/lab_pin.sym} 600 100 0 0 {name=lM9g lab=vcmfb}
C {devices/lab_pin.sym} 640 130 0 1 {name=lM9d lab=yp}
C {devices/lab_pin.sym} 640 100 0 1 {name=lM9b lab=vdda}
T {load, L 1 and about 0.2 V overdrive for low offset and noise} 680 90 0 0 0.2 0.2 {}
