v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch  switched-capacitor common-mode feedback} -300 -1140 0 0 0.4 0.4 {}
C {devices/ipin.sym} 1100 -100 0 0 {name=p0 lab=outp}
C {devices/ipin.sym} 4000 -100 0 1 {name=p1 lab=outn}
C {devices/opin.sym} 2550 -760 0 0 {name=p2 lab=vcmfb}
C {devices/ipin.sym} 100 -100 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} 100 -700 0 0 {name=p4 lab=vbcm}
C {devices/ipin.sym} -200 -1000 0 0 {name=p5 lab=ph_ref}
C {devices/ipin.sym} -200 -970 0 0 {name=p6 lab=ph_ref_b}
C {devices/ipin.sym} -200 -940 0 0 {name=p7 lab=ph_sh}
C {devices/ipin.sym} -200 -910 0 0 {name=p8 lab=ph_sh_b}
C {devices/iopin.sym} -200 -880 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -200 -850 0 0 {name=p10 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -400 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -400 0 1 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -400 0 1 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -200 0 0 {name=M1p
L=0.35
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -600 2 1 {name=M3n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -600 2 1 {name=M3p
L=0.35
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 -200 0 1 {name=M5n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 -200 0 1 {name=M5p
L=0.35
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 -600 2 0 {name=M7n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 -600 2 0 {name=M7p
L=0.35
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M9n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -200 0 0 {name=M9p
L=0.35
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 2 1 {name=M11n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -600 2 1 {name=M11p
L=0.35
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -200 0 1 {name=M13n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -200 0 1 {name=M13p
L=0.35
W=0.84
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -600 2 0 {name=M15n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -600 2 0 {name=M15p
L=0.35
W=0.84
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
N 320 -700 320 -630 {lab=}
N 320 -570 320 -500 {lab=}
N 640 -700 640 -630 {lab=}
N 640 -570 640 -500 {lab=}
N 280 -600 260 -600 {lab=ph_ref}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l1 lab=ph_ref}
N 600 -600 580 -600 {lab=ph_ref_b}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l2 lab=ph_ref_b}
N 320 -600 410 -600 {lab=vssa}
C {devices/lab_pin.sym} 410 -600 0 1 {name=l3 lab=vssa}
N 640 -600 730 -600 {lab=vdda}
C {devices/lab_pin.sym} 730 -600 0 1 {name=l4 lab=vdda}
T {minimum lvt switch, refresh to vbcm, small for low charge injection} 190 -610 0 1 0.2 0.2 {}
T {p half of the same switch, W 0.84} 420 -645 0 0 0.2 0.2 {}
N 320 -300 320 -230 {lab=}
N 320 -170 320 -100 {lab=}
N 640 -300 640 -230 {lab=}
N 640 -170 640 -100 {lab=}
N 280 -200 260 -200 {lab=ph_ref}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l5 lab=ph_ref}
N 600 -200 580 -200 {lab=ph_ref_b}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 lab=ph_ref_b}
N 320 -200 410 -200 {lab=vssa}
C {devices/lab_pin.sym} 410 -200 0 1 {name=l7 lab=vssa}
N 640 -200 730 -200 {lab=vdda}
C {devices/lab_pin.sym} 730 -200 0 1 {name=l8 lab=vdda}
T {minimum lvt switch, refresh to vcm, small for low charge injection} 190 -210 0 1 0.2 0.2 {}
T {p half of the same switch, W 0.84} 420 -245 0 0 0.2 0.2 {}
N 1220 -700 1220 -630 {lab=}
N 1220 -570 1220 -500 {lab=}
N 1540 -700 1540 -630 {lab=}
N 1540 -570 1540 -500 {lab=}
N 1180 -600 1160 -600 {lab=ph_sh}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l9 lab=ph_sh}
N 1500 -600 1480 -600 {lab=ph_sh_b}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l10 lab=ph_sh_b}
N 1220 -600 1310 -600 {lab=vssa}
C {devices/lab_pin.sym} 1310 -600 0 1 {name=l11 lab=vssa}
N 1540 -600 1630 -600 {lab=vdda}
C {devices/lab_pin.sym} 1630 -600 0 1 {name=l12 lab=vdda}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 1700 -620 0 0 0.2 0.2 {}
T {p half of the same switch, W 0.84} 1700 -595 0 0 0.2 0.2 {}
N 1220 -300 1220 -230 {lab=}
N 1220 -170 1220 -100 {lab=}
N 1540 -300 1540 -230 {lab=}
N 1540 -170 1540 -100 {lab=}
N 1180 -200 1160 -200 {lab=ph_sh}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l13 lab=ph_sh}
N 1500 -200 1480 -200 {lab=ph_sh_b}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l14 lab=ph_sh_b}
N 1220 -200 1310 -200 {lab=vssa}
C {devices/lab_pin.sym} 1310 -200 0 1 {name=l15 lab=vssa}
N 1540 -200 1630 -200 {lab=vdda}
C {devices/lab_pin.sym} 1630 -200 0 1 {name=l16 lab=vdda}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 1700 -220 0 0 0.2 0.2 {}
T {p half of the same switch, W 0.84} 1700 -195 0 0 0.2 0.2 {}
N 100 -700 320 -700 {lab=vbcm}
N 320 -700 640 -700 {lab=vbcm}
N 320 -500 640 -500 {lab=sgp}
N 640 -500 1000 -500 {lab=sgp}
N 1000 -500 1220 -500 {lab=sgp}
N 1220 -500 1540 -500 {lab=sgp}
N 320 -300 640 -300 {lab=sp}
N 640 -300 1000 -300 {lab=sp}
N 1000 -300 1220 -300 {lab=sp}
N 1220 -300 1540 -300 {lab=sp}
N 100 -100 320 -100 {lab=vcm}
N 320 -100 640 -100 {lab=vcm}
N 1100 -100 1220 -100 {lab=outp}
N 1220 -100 1540 -100 {lab=outp}
N 1540 -100 2150 -100 {lab=outp}
N 1220 -700 1540 -700 {lab=vcmfb}
N 1540 -700 2150 -700 {lab=vcmfb}
N 2150 -700 2550 -700 {lab=vcmfb}
C {devices/lab_wire.sym} 780 -500 0 0 {name=l17 lab=sgp}
C {devices/lab_wire.sym} 780 -300 0 0 {name=l18 lab=sp}
N 1000 -500 1000 -430 {lab=sgp}
N 1000 -370 1000 -300 {lab=sp}
T {refresh, twice the sense capacitor, so a share cuts the error to a third} 980 -450 0 1 0.2 0.2 {}
N 2150 -700 2150 -430 {lab=vcmfb}
N 2150 -370 2150 -100 {lab=outp}
T {sense, 0.1 pF, small against the 1.5 pF load} 2165 -350 0 0 0.2 0.2 {}
N 4780 -700 4780 -630 {lab=}
N 4780 -570 4780 -500 {lab=}
N 4460 -700 4460 -630 {lab=}
N 4460 -570 4460 -500 {lab=}
N 4820 -600 4840 -600 {lab=ph_ref}
C {devices/lab_pin.sym} 4840 -600 0 1 {name=l19 lab=ph_ref}
N 4500 -600 4520 -600 {lab=ph_ref_b}
C {devices/lab_pin.sym} 4520 -600 0 1 {name=l20 lab=ph_ref_b}
N 4780 -600 4690 -600 {lab=vssa}
C {devices/lab_pin.sym} 4690 -600 0 0 {name=l21 lab=vssa}
N 4460 -600 4370 -600 {lab=vdda}
C {devices/lab_pin.sym} 4370 -600 0 0 {name=l22 lab=vdda}
T {minimum lvt switch, refresh to vbcm, small for low charge injection} 4910 -610 0 0 0.2 0.2 {}
T {p half of the same switch, W 0.84} 4680 -645 0 1 0.2 0.2 {}
N 4780 -300 4780 -230 {lab=}
N 4780 -170 4780 -100 {lab=}
N 4460 -300 4460 -230 {lab=}
N 4460 -170 4460 -100 {lab=}
N 4820 -200 4840 -200 {lab=ph_ref}
C {devices/lab_pin.sym} 4840 -200 0 1 {name=l23 lab=ph_ref}
N 4500 -200 4520 -200 {lab=ph_ref_b}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l24 lab=ph_ref_b}
N 4780 -200 4690 -200 {lab=vssa}
C {devices/lab_pin.sym} 4690 -200 0 0 {name=l25 lab=vssa}
N 4460 -200 4370 -200 {lab=vdda}
C {devices/lab_pin.sym} 4370 -200 0 0 {name=l26 lab=vdda}
T {minimum lvt switch, refresh to vcm, small for low charge injection} 4910 -210 0 0 0.2 0.2 {}
T {p half of the same switch, W 0.84} 4680 -245 0 1 0.2 0.2 {}
N 3880 -700 3880 -630 {lab=}
N 3880 -570 3880 -500 {lab=}
N 3560 -700 3560 -630 {lab=}
N 3560 -570 3560 -500 {lab=}
N 3920 -600 3940 -600 {lab=ph_sh}
C {devices/lab_pin.sym} 3940 -600 0 1 {name=l27 lab=ph_sh}
N 3600 -600 3620 -600 {lab=ph_sh_b}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l28 lab=ph_sh_b}
N 3880 -600 3790 -600 {lab=vssa}
C {devices/lab_pin.sym} 3790 -600 0 0 {name=l29 lab=vssa}
N 3560 -600 3470 -600 {lab=vdda}
C {devices/lab_pin.sym} 3470 -600 0 0 {name=l30 lab=vdda}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 3400 -620 0 1 0.2 0.2 {}
T {p half of the same switch, W 0.84} 3400 -595 0 1 0.2 0.2 {}
N 3880 -300 3880 -230 {lab=}
N 3880 -170 3880 -100 {lab=}
N 3560 -300 3560 -230 {lab=}
N 3560 -170 3560 -100 {lab=}
N 3920 -200 3940 -200 {lab=ph_sh}
C {devices/lab_pin.sym} 3940 -200 0 1 {name=l31 lab=ph_sh}
N 3600 -200 3620 -200 {lab=ph_sh_b}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l32 lab=ph_sh_b}
N 3880 -200 3790 -200 {lab=vssa}
C {devices/lab_pin.sym} 3790 -200 0 0 {name=l33 lab=vssa}
N 3560 -200 3470 -200 {lab=vdda}
C {devices/lab_pin.sym} 3470 -200 0 0 {name=l34 lab=vdda}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 3400 -220 0 1 0.2 0.2 {}
T {p half of the same switch, W 0.84} 3400 -195 0 1 0.2 0.2 {}
N 5000 -700 4780 -700 {lab=vbcm}
N 4780 -700 4460 -700 {lab=vbcm}
N 4780 -500 4460 -500 {lab=sgn}
N 4460 -500 4100 -500 {lab=sgn}
N 4100 -500 3880 -500 {lab=sgn}
N 3880 -500 3560 -500 {lab=sgn}
N 4780 -300 4460 -300 {lab=sn}
N 4460 -300 4100 -300 {lab=sn}
N 4100 -300 3880 -300 {lab=sn}
N 3880 -300 3560 -300 {lab=sn}
N 5000 -100 4780 -100 {lab=vcm}
N 4780 -100 4460 -100 {lab=vcm}
N 4000 -100 3880 -100 {lab=outn}
N 3880 -100 3560 -100 {lab=outn}
N 3560 -100 2950 -100 {lab=outn}
N 3880 -700 3560 -700 {lab=vcmfb}
N 3560 -700 2950 -700 {lab=vcmfb}
N 2950 -700 2550 -700 {lab=vcmfb}
C {devices/lab_wire.sym} 4320 -500 0 0 {name=l35 lab=sgn}
C {devices/lab_wire.sym} 4320 -300 0 0 {name=l36 lab=sn}
N 4100 -500 4100 -430 {lab=sgn}
N 4100 -370 4100 -300 {lab=sn}
T {refresh, twice the sense capacitor, so a share cuts the error to a third} 4120 -450 0 0 0.2 0.2 {}
N 2950 -700 2950 -430 {lab=vcmfb}
N 2950 -370 2950 -100 {lab=outn}
T {sense, 0.1 pF, small against the 1.5 pF load} 2935 -350 0 1 0.2 0.2 {}
N 2550 -700 2550 -760 {lab=vcmfb}
C {devices/lab_pin.sym} 5000 -700 0 1 {name=l37 lab=vbcm}
C {devices/lab_pin.sym} 5000 -100 0 1 {name=l38 lab=vcm}
