v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg.sch  low-threshold transmission gate} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 360 -100 0 0 {name=p0 lab=a}
C {devices/iopin.sym} 360 100 0 0 {name=p1 lab=b}
C {devices/ipin.sym} 100 0 0 0 {name=p2 lab=en}
C {devices/ipin.sym} 620 0 0 1 {name=p3 lab=en_b}
C {devices/iopin.sym} 40 -200 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} 40 -170 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 0 1 {name=M2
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
N 200 -30 200 -60 {lab=a}
N 200 -60 360 -60 {lab=a}
N 360 -60 520 -60 {lab=a}
N 520 -60 520 -30 {lab=a}
N 200 30 200 60 {lab=b}
N 200 60 360 60 {lab=b}
N 360 60 520 60 {lab=b}
N 520 60 520 30 {lab=b}
N 360 -60 360 -100 {lab=a}
N 360 60 360 100 {lab=b}
N 100 0 160 0 {lab=en}
N 560 0 620 0 {lab=en_b}
N 200 0 290 0 {lab=vssa}
C {devices/lab_pin.sym} 290 0 0 1 {name=l1 lab=vssa}
N 520 0 430 0 {lab=vdda}
C {devices/lab_pin.sym} 430 0 0 0 {name=l2 lab=vdda}
T {unit n, W/L 2/0.15, lvt for overdrive near mid-rail at ss_cold} 45 -10 0 1 0.2 0.2 {}
T {unit p, W/L 8/0.35, four times n to flatten Ron mid-rail at ss_cold} 700 -10 0 0 0.2 0.2 {}
