v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg.sch  low-threshold transmission gate} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -340 0 0 {name=p0 lab=a}
C {devices/iopin.sym} 40 -320 0 0 {name=p1 lab=b}
C {devices/ipin.sym} 40 -300 0 0 {name=p2 lab=en}
C {devices/ipin.sym} 40 -280 0 0 {name=p3 lab=en_b}
C {devices/iopin.sym} 40 -260 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} 40 -240 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=lM1d lab=a}
C {devices/lab_pin.sym} 180 -200 0 0 {name=lM1g lab=en}
C {devices/lab_pin.sym} 220 -170 0 1 {name=lM1s lab=b}
C {devices/lab_pin.sym} 220 -200 0 1 {name=lM1b lab=vssa}
T {unit n, W/L 2/0.15, lvt for overdrive near mid-rail at ss_cold} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=M2
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -110 0 1 {name=lM2d lab=a}
C {devices/lab_pin.sym} 180 -80 0 0 {name=lM2g lab=en_b}
C {devices/lab_pin.sym} 220 -50 0 1 {name=lM2s lab=b}
C {devices/lab_pin.sym} 220 -80 0 1 {name=lM2b lab=vdda}
T {unit p, W/L 8/0.35, four times n to flatten Ron mid-rail at ss_cold} 260 -90 0 0 0.2 0.2 {}
