v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM threshold comparator with set-reset latch} -700 -1060 0 0 0.4 0.4 {}
C {devices/ipin.sym} 330 -400 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} 870 -400 0 1 {name=p1 lab=inn}
C {devices/ipin.sym} 1100 -400 0 1 {name=p2 lab=thp}
C {devices/ipin.sym} 100 -400 0 0 {name=p3 lab=thn}
C {devices/ipin.sym} 520 -220 0 0 {name=p4 lab=clk}
C {devices/opin.sym} 3860 -440 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 5540 -440 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -900 0 1 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 -120 0 1 {name=p8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 580 -220 0 0 {name=M1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -400 0 0 {name=M2
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 140 -400 0 0 {name=M3
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -400 0 1 {name=M4
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -400 0 1 {name=M5
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 420 -600 0 1 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 780 -600 0 0 {name=M7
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 -800 0 1 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 780 -800 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 80 -800 0 0 {name=M10
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1120 -800 0 1 {name=M11
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} -320 -600 0 0 {name=M12
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 -600 0 1 {name=M13
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1880 -800 0 0 {name=M14
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -300 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -800 0 0 {name=M16
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 2280 -300 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -800 0 0 {name=M18
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 -300 0 0 {name=M19
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 3080 -800 0 0 {name=M20
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 3080 -680 0 0 {name=M21
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 3080 -300 0 0 {name=M22
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3360 -300 0 0 {name=M23
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 3780 -800 0 0 {name=M24
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 3780 -680 0 0 {name=M25
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 3780 -560 0 0 {name=M26
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3780 -300 0 0 {name=M27
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4060 -300 0 0 {name=M28
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4340 -300 0 0 {name=M29
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 4760 -800 0 0 {name=M30
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 4760 -680 0 0 {name=M31
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 4760 -300 0 0 {name=M32
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 5040 -300 0 0 {name=M33
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 5460 -800 0 0 {name=M34
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 5460 -680 0 0 {name=M35
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 5460 -560 0 0 {name=M36
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 5460 -300 0 0 {name=M37
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 5740 -300 0 0 {name=M38
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 6020 -300 0 0 {name=M39
L=0.15
W=0.5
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
N 400 -770 400 -720 {lab=xp}
N 400 -720 400 -680 {lab=xp}
N 400 -680 400 -630 {lab=xp}
N 440 -800 480 -800 {lab=xn}
N 480 -800 480 -680 {lab=xn}
N 480 -680 480 -600 {lab=xn}
N 480 -600 440 -600 {lab=xn}
N 480 -680 800 -680 {lab=xn}
N 400 -830 400 -900 {lab=vdda}
N 400 -800 310 -800 {lab=vdda}
C {devices/lab_pin.sym} 310 -800 0 0 {name=l1 lab=vdda}
N 400 -600 310 -600 {lab=vssa}
C {devices/lab_pin.sym} 310 -600 0 0 {name=l2 lab=vssa}
T {latch p, W 2 for regeneration} 265 -860 0 1 0.2 0.2 {}
T {latch n, W 2 for regeneration} 255 -610 0 1 0.2 0.2 {}
N 100 -770 100 -720 {lab=xp}
N 100 -720 400 -720 {lab=xp}
N 100 -830 100 -900 {lab=vdda}
N 60 -800 40 -800 {lab=clk}
C {devices/lab_pin.sym} 40 -800 0 0 {name=l3 lab=clk}
N 100 -800 190 -800 {lab=vdda}
C {devices/lab_pin.sym} 190 -800 0 1 {name=l4 lab=vdda}
T {reset, W 1, small to limit clock load} -20 -810 0 1 0.2 0.2 {}
N -300 -570 -300 -520 {lab=dp}
N -300 -520 400 -520 {lab=dp}
N -300 -630 -300 -900 {lab=vdda}
N -340 -600 -360 -600 {lab=clk}
C {devices/lab_pin.sym} -360 -600 0 0 {name=l5 lab=clk}
N -300 -600 -210 -600 {lab=vdda}
C {devices/lab_pin.sym} -210 -600 0 1 {name=l6 lab=vdda}
T {reset of the pair drain, as M10} -410 -610 0 1 0.2 0.2 {}
N 400 -570 400 -520 {lab=dp}
N 400 -520 400 -460 {lab=dp}
N 400 -460 400 -430 {lab=dp}
N 160 -430 160 -460 {lab=dp}
N 160 -460 400 -460 {lab=dp}
C {devices/lab_wire.sym} 400 -490 0 0 {name=l7 lab=dp}
N 400 -370 400 -300 {lab=tail}
N 160 -370 160 -300 {lab=tail}
N 360 -400 330 -400 {lab=inp}
N 120 -400 100 -400 {lab=thn}
N 400 -400 490 -400 {lab=vssa}
C {devices/lab_pin.sym} 490 -400 0 1 {name=l8 lab=vssa}
N 160 -400 230 -400 {lab=vssa}
C {devices/lab_pin.sym} 230 -400 0 1 {name=l9 lab=vssa}
T {input pair, W/L 4/0.5, comparator offset sigma 7.7 mV} 420 -440 0 0 0.2 0.2 {}
T {threshold pair, matches the input pair} 30 -410 0 1 0.2 0.2 {}
N 800 -770 800 -720 {lab=xn}
N 800 -720 800 -680 {lab=xn}
N 800 -680 800 -630 {lab=xn}
N 760 -800 720 -800 {lab=xp}
N 720 -800 720 -720 {lab=xp}
N 720 -720 720 -600 {lab=xp}
N 720 -600 760 -600 {lab=xp}
N 720 -720 400 -720 {lab=xp}
N 800 -830 800 -900 {lab=vdda}
N 800 -800 890 -800 {lab=vdda}
C {devices/lab_pin.sym} 890 -800 0 1 {name=l10 lab=vdda}
N 800 -600 890 -600 {lab=vssa}
C {devices/lab_pin.sym} 890 -600 0 1 {name=l11 lab=vssa}
T {latch p, as M8} 935 -860 0 0 0.2 0.2 {}
T {latch n, as M6} 945 -610 0 0 0.2 0.2 {}
N 1100 -770 1100 -720 {lab=xn}
N 1100 -720 800 -720 {lab=xn}
N 1100 -830 1100 -900 {lab=vdda}
N 1140 -800 1160 -800 {lab=clk}
C {devices/lab_pin.sym} 1160 -800 0 1 {name=l12 lab=clk}
N 1100 -800 1010 -800 {lab=vdda}
C {devices/lab_pin.sym} 1010 -800 0 0 {name=l13 lab=vdda}
T {reset, as M10} 1220 -810 0 0 0.2 0.2 {}
N 1500 -570 1500 -520 {lab=dn}
N 1500 -520 800 -520 {lab=dn}
N 1500 -630 1500 -900 {lab=vdda}
N 1540 -600 1560 -600 {lab=clk}
C {devices/lab_pin.sym} 1560 -600 0 1 {name=l14 lab=clk}
N 1500 -600 1410 -600 {lab=vdda}
C {devices/lab_pin.sym} 1410 -600 0 0 {name=l15 lab=vdda}
T {reset of the pair drain, as M10} 1610 -610 0 0 0.2 0.2 {}
N 800 -570 800 -520 {lab=dn}
N 800 -520 800 -460 {lab=dn}
N 800 -460 800 -430 {lab=dn}
N 1040 -430 1040 -460 {lab=dn}
N 1040 -460 800 -460 {lab=dn}
C {devices/lab_wire.sym} 800 -490 0 0 {name=l16 lab=dn}
N 800 -370 800 -300 {lab=tail}
N 1040 -370 1040 -300 {lab=tail}
N 840 -400 870 -400 {lab=inn}
N 1080 -400 1100 -400 {lab=thp}
N 800 -400 710 -400 {lab=vssa}
C {devices/lab_pin.sym} 710 -400 0 0 {name=l17 lab=vssa}
N 1040 -400 970 -400 {lab=vssa}
C {devices/lab_pin.sym} 970 -400 0 0 {name=l18 lab=vssa}
T {input pair, as M2} 780 -355 0 0 0.2 0.2 {}
T {threshold pair, as M3} 1170 -410 0 0 0.2 0.2 {}
N 160 -300 400 -300 {lab=tail}
N 400 -300 600 -300 {lab=tail}
N 600 -300 800 -300 {lab=tail}
N 800 -300 1040 -300 {lab=tail}
C {devices/lab_wire.sym} 500 -300 0 0 {name=l19 lab=tail}
C {devices/lab_wire.sym} 400 -740 0 0 {name=l20 lab=xp}
C {devices/lab_wire.sym} 800 -740 0 0 {name=l21 lab=xn}
N 600 -300 600 -250 {lab=tail}
N 600 -190 600 -120 {lab=vssa}
N 560 -220 520 -220 {lab=clk}
N 600 -220 690 -220 {lab=vssa}
C {devices/lab_pin.sym} 690 -220 0 1 {name=l22 lab=vssa}
T {tail switch, W 4 for decisions within 1 ns at ss_cold} 740 -230 0 0 0.2 0.2 {}
N 1900 -830 1900 -900 {lab=vdda}
N 1900 -800 1990 -800 {lab=vdda}
C {devices/lab_pin.sym} 1990 -800 0 1 {name=l23 lab=vdda}
T {weak p, trips low so a common-mode dip never sets} 1925 -848 0 0 0.2 0.2 {}
N 1900 -770 1900 -440 {lab=setp}
N 1900 -440 1900 -380 {lab=setp}
N 1900 -440 1960 -440 {lab=setp}
C {devices/lab_pin.sym} 1960 -440 0 1 {name=l24 lab=setp}
N 1900 -380 1900 -330 {lab=setp}
N 1900 -270 1900 -120 {lab=vssa}
N 1860 -800 1840 -800 {lab=xp}
N 1840 -800 1840 -440 {lab=xp}
N 1840 -440 1840 -300 {lab=xp}
N 1840 -300 1860 -300 {lab=xp}
N 1840 -440 1800 -440 {lab=xp}
C {devices/lab_pin.sym} 1800 -440 0 0 {name=l25 lab=xp}
N 1900 -300 1990 -300 {lab=vssa}
C {devices/lab_pin.sym} 1990 -300 0 1 {name=l26 lab=vssa}
T {strong n, as the note on M14} 1925 -348 0 0 0.2 0.2 {}
N 2300 -830 2300 -900 {lab=vdda}
N 2300 -800 2390 -800 {lab=vdda}
C {devices/lab_pin.sym} 2390 -800 0 1 {name=l27 lab=vdda}
T {as M14} 2325 -848 0 0 0.2 0.2 {}
N 2300 -770 2300 -440 {lab=setn}
N 2300 -440 2300 -380 {lab=setn}
N 2300 -440 2360 -440 {lab=setn}
C {devices/lab_pin.sym} 2360 -440 0 1 {name=l28 lab=setn}
N 2300 -380 2300 -330 {lab=setn}
N 2300 -270 2300 -120 {lab=vssa}
N 2260 -800 2240 -800 {lab=xn}
N 2240 -800 2240 -440 {lab=xn}
N 2240 -440 2240 -300 {lab=xn}
N 2240 -300 2260 -300 {lab=xn}
N 2240 -440 2200 -440 {lab=xn}
C {devices/lab_pin.sym} 2200 -440 0 0 {name=l29 lab=xn}
N 2300 -300 2390 -300 {lab=vssa}
C {devices/lab_pin.sym} 2390 -300 0 1 {name=l30 lab=vssa}
T {as M15} 2325 -348 0 0 0.2 0.2 {}
N 2700 -830 2700 -900 {lab=vdda}
N 2700 -800 2790 -800 {lab=vdda}
C {devices/lab_pin.sym} 2790 -800 0 1 {name=l31 lab=vdda}
T {minimum logic} 2725 -848 0 0 0.2 0.2 {}
N 2700 -770 2700 -440 {lab=clk_b}
N 2700 -440 2700 -380 {lab=clk_b}
N 2700 -440 2760 -440 {lab=clk_b}
C {devices/lab_pin.sym} 2760 -440 0 1 {name=l32 lab=clk_b}
N 2700 -380 2700 -330 {lab=clk_b}
N 2700 -270 2700 -120 {lab=vssa}
N 2660 -800 2640 -800 {lab=clk}
N 2640 -800 2640 -440 {lab=clk}
N 2640 -440 2640 -300 {lab=clk}
N 2640 -300 2660 -300 {lab=clk}
N 2640 -440 2600 -440 {lab=clk}
C {devices/lab_pin.sym} 2600 -440 0 0 {name=l33 lab=clk}
N 2700 -300 2790 -300 {lab=vssa}
C {devices/lab_pin.sym} 2790 -300 0 1 {name=l34 lab=vssa}
T {minimum logic} 2725 -348 0 0 0.2 0.2 {}
N 3100 -830 3100 -900 {lab=vdda}
N 3060 -800 3040 -800 {lab=setp}
C {devices/lab_pin.sym} 3040 -800 0 0 {name=l35 lab=setp}
N 3100 -800 3190 -800 {lab=vdda}
C {devices/lab_pin.sym} 3190 -800 0 1 {name=l36 lab=vdda}
T {nor2 series p, twice n} 3125 -848 0 0 0.2 0.2 {}
N 3100 -770 3100 -710 {lab=holdp_m}
C {devices/lab_wire.sym} 3100 -740 0 0 {name=l37 lab=holdp_m}
N 3060 -680 3040 -680 {lab=outp}
C {devices/lab_pin.sym} 3040 -680 0 0 {name=l38 lab=outp}
N 3100 -680 3190 -680 {lab=vdda}
C {devices/lab_pin.sym} 3190 -680 0 1 {name=l39 lab=vdda}
T {nor2 series p, twice n} 3125 -728 0 0 0.2 0.2 {}
N 3100 -650 3100 -440 {lab=holdp}
N 3100 -440 3100 -380 {lab=holdp}
N 3100 -440 3160 -440 {lab=holdp}
C {devices/lab_pin.sym} 3160 -440 0 1 {name=l40 lab=holdp}
N 3100 -380 3380 -380 {lab=holdp}
N 3100 -380 3100 -330 {lab=holdp}
N 3100 -270 3100 -120 {lab=vssa}
N 3060 -300 3040 -300 {lab=setp}
C {devices/lab_pin.sym} 3040 -300 0 0 {name=l41 lab=setp}
N 3100 -300 3190 -300 {lab=vssa}
C {devices/lab_pin.sym} 3190 -300 0 1 {name=l42 lab=vssa}
T {minimum logic} 3125 -348 0 0 0.2 0.2 {}
N 3380 -380 3380 -330 {lab=holdp}
N 3380 -270 3380 -120 {lab=vssa}
N 3340 -300 3320 -300 {lab=outp}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=l43 lab=outp}
N 3380 -300 3470 -300 {lab=vssa}
C {devices/lab_pin.sym} 3470 -300 0 1 {name=l44 lab=vssa}
T {minimum logic} 3405 -348 0 0 0.2 0.2 {}
N 3800 -830 3800 -900 {lab=vdda}
N 3760 -800 3740 -800 {lab=clk_b}
C {devices/lab_pin.sym} 3740 -800 0 0 {name=l45 lab=clk_b}
N 3800 -800 3890 -800 {lab=vdda}
C {devices/lab_pin.sym} 3890 -800 0 1 {name=l46 lab=vdda}
T {nor3 series p, three times n} 3825 -848 0 0 0.2 0.2 {}
N 3800 -770 3800 -710 {lab=outp_m1}
C {devices/lab_wire.sym} 3800 -740 0 0 {name=l47 lab=outp_m1}
N 3760 -680 3740 -680 {lab=outn}
C {devices/lab_pin.sym} 3740 -680 0 0 {name=l48 lab=outn}
N 3800 -680 3890 -680 {lab=vdda}
C {devices/lab_pin.sym} 3890 -680 0 1 {name=l49 lab=vdda}
T {nor3 series p, three times n} 3825 -728 0 0 0.2 0.2 {}
N 3800 -650 3800 -590 {lab=outp_m2}
C {devices/lab_wire.sym} 3800 -620 0 0 {name=l50 lab=outp_m2}
N 3760 -560 3740 -560 {lab=holdp}
C {devices/lab_pin.sym} 3740 -560 0 0 {name=l51 lab=holdp}
N 3800 -560 3890 -560 {lab=vdda}
C {devices/lab_pin.sym} 3890 -560 0 1 {name=l52 lab=vdda}
T {nor3 series p, three times n} 3825 -608 0 0 0.2 0.2 {}
N 3800 -530 3800 -440 {lab=outp}
N 3800 -440 3800 -380 {lab=outp}
N 3800 -440 3860 -440 {lab=outp}
N 3800 -380 4080 -380 {lab=outp}
N 4080 -380 4360 -380 {lab=outp}
N 3800 -380 3800 -330 {lab=outp}
N 3800 -270 3800 -120 {lab=vssa}
N 3760 -300 3740 -300 {lab=clk_b}
C {devices/lab_pin.sym} 3740 -300 0 0 {name=l53 lab=clk_b}
N 3800 -300 3890 -300 {lab=vssa}
C {devices/lab_pin.sym} 3890 -300 0 1 {name=l54 lab=vssa}
T {minimum logic} 3825 -348 0 0 0.2 0.2 {}
N 4080 -380 4080 -330 {lab=outp}
N 4080 -270 4080 -120 {lab=vssa}
N 4040 -300 4020 -300 {lab=outn}
C {devices/lab_pin.sym} 4020 -300 0 0 {name=l55 lab=outn}
N 4080 -300 4170 -300 {lab=vssa}
C {devices/lab_pin.sym} 4170 -300 0 1 {name=l56 lab=vssa}
T {minimum logic} 4105 -348 0 0 0.2 0.2 {}
N 4360 -380 4360 -330 {lab=outp}
N 4360 -270 4360 -120 {lab=vssa}
N 4320 -300 4300 -300 {lab=holdp}
C {devices/lab_pin.sym} 4300 -300 0 0 {name=l57 lab=holdp}
N 4360 -300 4450 -300 {lab=vssa}
C {devices/lab_pin.sym} 4450 -300 0 1 {name=l58 lab=vssa}
T {minimum logic} 4385 -348 0 0 0.2 0.2 {}
N 4780 -830 4780 -900 {lab=vdda}
N 4740 -800 4720 -800 {lab=setn}
C {devices/lab_pin.sym} 4720 -800 0 0 {name=l59 lab=setn}
N 4780 -800 4870 -800 {lab=vdda}
C {devices/lab_pin.sym} 4870 -800 0 1 {name=l60 lab=vdda}
T {as M20} 4805 -848 0 0 0.2 0.2 {}
N 4780 -770 4780 -710 {lab=holdn_m}
C {devices/lab_wire.sym} 4780 -740 0 0 {name=l61 lab=holdn_m}
N 4740 -680 4720 -680 {lab=outn}
C {devices/lab_pin.sym} 4720 -680 0 0 {name=l62 lab=outn}
N 4780 -680 4870 -680 {lab=vdda}
C {devices/lab_pin.sym} 4870 -680 0 1 {name=l63 lab=vdda}
T {as M21} 4805 -728 0 0 0.2 0.2 {}
N 4780 -650 4780 -440 {lab=holdn}
N 4780 -440 4780 -380 {lab=holdn}
N 4780 -440 4840 -440 {lab=holdn}
C {devices/lab_pin.sym} 4840 -440 0 1 {name=l64 lab=holdn}
N 4780 -380 5060 -380 {lab=holdn}
N 4780 -380 4780 -330 {lab=holdn}
N 4780 -270 4780 -120 {lab=vssa}
N 4740 -300 4720 -300 {lab=setn}
C {devices/lab_pin.sym} 4720 -300 0 0 {name=l65 lab=setn}
N 4780 -300 4870 -300 {lab=vssa}
C {devices/lab_pin.sym} 4870 -300 0 1 {name=l66 lab=vssa}
T {minimum logic} 4805 -348 0 0 0.2 0.2 {}
N 5060 -380 5060 -330 {lab=holdn}
N 5060 -270 5060 -120 {lab=vssa}
N 5020 -300 5000 -300 {lab=outn}
C {devices/lab_pin.sym} 5000 -300 0 0 {name=l67 lab=outn}
N 5060 -300 5150 -300 {lab=vssa}
C {devices/lab_pin.sym} 5150 -300 0 1 {name=l68 lab=vssa}
T {minimum logic} 5085 -348 0 0 0.2 0.2 {}
N 5480 -830 5480 -900 {lab=vdda}
N 5440 -800 5420 -800 {lab=clk_b}
C {devices/lab_pin.sym} 5420 -800 0 0 {name=l69 lab=clk_b}
N 5480 -800 5570 -800 {lab=vdda}
C {devices/lab_pin.sym} 5570 -800 0 1 {name=l70 lab=vdda}
T {as M24} 5505 -848 0 0 0.2 0.2 {}
N 5480 -770 5480 -710 {lab=outn_m1}
C {devices/lab_wire.sym} 5480 -740 0 0 {name=l71 lab=outn_m1}
N 5440 -680 5420 -680 {lab=outp}
C {devices/lab_pin.sym} 5420 -680 0 0 {name=l72 lab=outp}
N 5480 -680 5570 -680 {lab=vdda}
C {devices/lab_pin.sym} 5570 -680 0 1 {name=l73 lab=vdda}
T {as M25} 5505 -728 0 0 0.2 0.2 {}
N 5480 -650 5480 -590 {lab=outn_m2}
C {devices/lab_wire.sym} 5480 -620 0 0 {name=l74 lab=outn_m2}
N 5440 -560 5420 -560 {lab=holdn}
C {devices/lab_pin.sym} 5420 -560 0 0 {name=l75 lab=holdn}
N 5480 -560 5570 -560 {lab=vdda}
C {devices/lab_pin.sym} 5570 -560 0 1 {name=l76 lab=vdda}
T {as M26} 5505 -608 0 0 0.2 0.2 {}
N 5480 -530 5480 -440 {lab=outn}
N 5480 -440 5480 -380 {lab=outn}
N 5480 -440 5540 -440 {lab=outn}
N 5480 -380 5760 -380 {lab=outn}
N 5760 -380 6040 -380 {lab=outn}
N 5480 -380 5480 -330 {lab=outn}
N 5480 -270 5480 -120 {lab=vssa}
N 5440 -300 5420 -300 {lab=clk_b}
C {devices/lab_pin.sym} 5420 -300 0 0 {name=l77 lab=clk_b}
N 5480 -300 5570 -300 {lab=vssa}
C {devices/lab_pin.sym} 5570 -300 0 1 {name=l78 lab=vssa}
T {minimum logic} 5505 -348 0 0 0.2 0.2 {}
N 5760 -380 5760 -330 {lab=outn}
N 5760 -270 5760 -120 {lab=vssa}
N 5720 -300 5700 -300 {lab=outp}
C {devices/lab_pin.sym} 5700 -300 0 0 {name=l79 lab=outp}
N 5760 -300 5850 -300 {lab=vssa}
C {devices/lab_pin.sym} 5850 -300 0 1 {name=l80 lab=vssa}
T {minimum logic} 5785 -348 0 0 0.2 0.2 {}
N 6040 -380 6040 -330 {lab=outn}
N 6040 -270 6040 -120 {lab=vssa}
N 6000 -300 5980 -300 {lab=holdn}
C {devices/lab_pin.sym} 5980 -300 0 0 {name=l81 lab=holdn}
N 6040 -300 6130 -300 {lab=vssa}
C {devices/lab_pin.sym} 6130 -300 0 1 {name=l82 lab=vssa}
T {minimum logic} 6065 -348 0 0 0.2 0.2 {}
N -400 -900 -300 -900 {lab=vdda}
N -300 -900 100 -900 {lab=vdda}
N 100 -900 400 -900 {lab=vdda}
N 400 -900 800 -900 {lab=vdda}
N 800 -900 1100 -900 {lab=vdda}
N 1100 -900 1500 -900 {lab=vdda}
N 1500 -900 1900 -900 {lab=vdda}
N 1900 -900 2300 -900 {lab=vdda}
N 2300 -900 2700 -900 {lab=vdda}
N 2700 -900 3100 -900 {lab=vdda}
N 3100 -900 3800 -900 {lab=vdda}
N 3800 -900 4780 -900 {lab=vdda}
N 4780 -900 5480 -900 {lab=vdda}
N -400 -120 600 -120 {lab=vssa}
N 600 -120 1900 -120 {lab=vssa}
N 1900 -120 2300 -120 {lab=vssa}
N 2300 -120 2700 -120 {lab=vssa}
N 2700 -120 3100 -120 {lab=vssa}
N 3100 -120 3380 -120 {lab=vssa}
N 3380 -120 3800 -120 {lab=vssa}
N 3800 -120 4080 -120 {lab=vssa}
N 4080 -120 4360 -120 {lab=vssa}
N 4360 -120 4780 -120 {lab=vssa}
N 4780 -120 5060 -120 {lab=vssa}
N 5060 -120 5480 -120 {lab=vssa}
N 5480 -120 5760 -120 {lab=vssa}
N 5760 -120 6040 -120 {lab=vssa}
