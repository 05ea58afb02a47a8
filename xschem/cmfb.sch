v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch  switched-capacitor common-mode feedback} 0 -280 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -220 0 0 {name=p0 lab=outp}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=outn}
C {devices/opin.sym} 40 -180 0 0 {name=p2 lab=vcmfb}
C {devices/ipin.sym} 40 -160 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} 40 -140 0 0 {name=p4 lab=vbcm}
C {devices/ipin.sym} 40 -120 0 0 {name=p5 lab=ph_ref}
C {devices/ipin.sym} 40 -100 0 0 {name=p6 lab=ph_ref_b}
C {devices/ipin.sym} 40 -80 0 0 {name=p7 lab=ph_sh}
C {devices/ipin.sym} 40 -60 0 0 {name=p8 lab=ph_sh_b}
C {devices/iopin.sym} 40 -40 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} 40 -20 0 0 {name=p10 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=lCC1a lab=vcmfb}
C {devices/lab_pin.sym} 200 130 0 1 {name=lCC1b lab=outp}
T {sense, 0.1 pF, small against the 1.5 pF load} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 230 0 1 {name=lCC2a lab=vcmfb}
C {devices/lab_pin.sym} 200 290 0 1 {name=lCC2b lab=outn}
T {sense, 0.1 pF, small against the 1.5 pF load} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 390 0 1 {name=lCS1a lab=sgp}
C {devices/lab_pin.sym} 200 450 0 1 {name=lCS1b lab=sp}
T {refresh, twice the sense capacitor, so a share cuts the error to a third} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 580 0 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 550 0 1 {name=lCS2a lab=sgn}
C {devices/lab_pin.sym} 200 610 0 1 {name=lCS2b lab=sn}
T {refresh, twice the sense capacitor, so a share cuts the error to a third} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 740 0 0 {name=M1n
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
C {devices/lab_pin.sym} 220 710 0 1 {name=lM1nd lab=sp}
C {devices/lab_pin.sym} 180 740 0 0 {name=lM1ng lab=ph_ref}
C {devices/lab_pin.sym} 220 770 0 1 {name=lM1ns lab=vcm}
C {devices/lab_pin.sym} 220 740 0 1 {name=lM1nb lab=vssa}
T {minimum lvt switch, refresh to vcm, small for low charge injection} 260 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=M1p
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
C {devices/lab_pin.sym} 220 870 0 1 {name=lM1ps lab=sp}
C {devices/lab_pin.sym} 180 900 0 0 {name=lM1pg lab=ph_ref_b}
C {devices/lab_pin.sym} 220 930 0 1 {name=lM1pd lab=vcm}
C {devices/lab_pin.sym} 220 900 0 1 {name=lM1pb lab=vdda}
T {p half of the same switch, W 0.84} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1060 0 0 {name=M3n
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
C {devices/lab_pin.sym} 220 1030 0 1 {name=lM3nd lab=sgp}
C {devices/lab_pin.sym} 180 1060 0 0 {name=lM3ng lab=ph_ref}
C {devices/lab_pin.sym} 220 1090 0 1 {name=lM3ns lab=vbcm}
C {devices/lab_pin.sym} 220 1060 0 1 {name=lM3nb lab=vssa}
T {minimum lvt switch, refresh to vbcm, small for low charge injection} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1220 0 0 {name=M3p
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
C {devices/lab_pin.sym} 220 1190 0 1 {name=lM3ps lab=sgp}
C {devices/lab_pin.sym} 180 1220 0 0 {name=lM3pg lab=ph_ref_b}
C {devices/lab_pin.sym} 220 1250 0 1 {name=lM3pd lab=vbcm}
C {devices/lab_pin.sym} 220 1220 0 1 {name=lM3pb lab=vdda}
T {p half of the same switch, W 0.84} 260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 100 0 0 {name=M5n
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
C {devices/lab_pin.sym} 640 70 0 1 {name=lM5nd lab=sn}
C {devices/lab_pin.sym} 600 100 0 0 {name=lM5ng lab=ph_ref}
C {devices/lab_pin.sym} 640 130 0 1 {name=lM5ns lab=vcm}
C {devices/lab_pin.sym} 640 100 0 1 {name=lM5nb lab=vssa}
T {minimum lvt switch, refresh to vcm, small for low charge injection} 680 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 260 0 0 {name=M5p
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
C {devices/lab_pin.sym} 640 230 0 1 {name=lM5ps lab=sn}
C {devices/lab_pin.sym} 600 260 0 0 {name=lM5pg lab=ph_ref_b}
C {devices/lab_pin.sym} 640 290 0 1 {name=lM5pd lab=vcm}
C {devices/lab_pin.sym} 640 260 0 1 {name=lM5pb lab=vdda}
T {p half of the same switch, W 0.84} 680 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 420 0 0 {name=M7n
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
C {devices/lab_pin.sym} 640 390 0 1 {name=lM7nd lab=sgn}
C {devices/lab_pin.sym} 600 420 0 0 {name=lM7ng lab=ph_ref}
C {devices/lab_pin.sym} 640 450 0 1 {name=lM7ns lab=vbcm}
C {devices/lab_pin.sym} 640 420 0 1 {name=lM7nb lab=vssa}
T {minimum lvt switch, refresh to vbcm, small for low charge injection} 680 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 580 0 0 {name=M7p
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
C {devices/lab_pin.sym} 640 550 0 1 {name=lM7ps lab=sgn}
C {devices/lab_pin.sym} 600 580 0 0 {name=lM7pg lab=ph_ref_b}
C {devices/lab_pin.sym} 640 610 0 1 {name=lM7pd lab=vbcm}
C {devices/lab_pin.sym} 640 580 0 1 {name=lM7pb lab=vdda}
T {p half of the same switch, W 0.84} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 740 0 0 {name=M9n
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
C {devices/lab_pin.sym} 640 710 0 1 {name=lM9nd lab=sp}
C {devices/lab_pin.sym} 600 740 0 0 {name=lM9ng lab=ph_sh}
C {devices/lab_pin.sym} 640 770 0 1 {name=lM9ns lab=outp}
C {devices/lab_pin.sym} 640 740 0 1 {name=lM9nb lab=vssa}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 680 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 900 0 0 {name=M9p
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
C {devices/lab_pin.sym} 640 870 0 1 {name=lM9ps lab=sp}
C {devices/lab_pin.sym} 600 900 0 0 {name=lM9pg lab=ph_sh_b}
C {devices/lab_pin.sym} 640 930 0 1 {name=lM9pd lab=outp}
C {devices/lab_pin.sym} 640 900 0 1 {name=lM9pb lab=vdda}
T {p half of the same switch, W 0.84} 680 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1060 0 0 {name=M11n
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
C {devices/lab_pin.sym} 640 1030 0 1 {name=lM11nd lab=sgp}
C {devices/lab_pin.sym} 600 1060 0 0 {name=lM11ng lab=ph_sh}
C {devices/lab_pin.sym} 640 1090 0 1 {name=lM11ns lab=vcmfb}
C {devices/lab_pin.sym} 640 1060 0 1 {name=lM11nb lab=vssa}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 680 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1220 0 0 {name=M11p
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
C {devices/lab_pin.sym} 640 1190 0 1 {name=lM11ps lab=sgp}
C {devices/lab_pin.sym} 600 1220 0 0 {name=lM11pg lab=ph_sh_b}
C {devices/lab_pin.sym} 640 1250 0 1 {name=lM11pd lab=vcmfb}
C {devices/lab_pin.sym} 640 1220 0 1 {name=lM11pb lab=vdda}
T {p half of the same switch, W 0.84} 680 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 100 0 0 {name=M13n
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
C {devices/lab_pin.sym} 1060 70 0 1 {name=lM13nd lab=sn}
C {devices/lab_pin.sym} 1020 100 0 0 {name=lM13ng lab=ph_sh}
C {devices/lab_pin.sym} 1060 130 0 1 {name=lM13ns lab=outn}
C {devices/lab_pin.sym} 1060 100 0 1 {name=lM13nb lab=vssa}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 1100 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=M13p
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
C {devices/lab_pin.sym} 1060 230 0 1 {name=lM13ps lab=sn}
C {devices/lab_pin.sym} 1020 260 0 0 {name=lM13pg lab=ph_sh_b}
C {devices/lab_pin.sym} 1060 290 0 1 {name=lM13pd lab=outn}
C {devices/lab_pin.sym} 1060 260 0 1 {name=lM13pb lab=vdda}
T {p half of the same switch, W 0.84} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 420 0 0 {name=M15n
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
C {devices/lab_pin.sym} 1060 390 0 1 {name=lM15nd lab=sgn}
C {devices/lab_pin.sym} 1020 420 0 0 {name=lM15ng lab=ph_sh}
C {devices/lab_pin.sym} 1060 450 0 1 {name=lM15ns lab=vcmfb}
C {devices/lab_pin.sym} 1060 420 0 1 {name=lM15nb lab=vssa}
T {minimum lvt switch, its injection on vcmfb steps the output common mode} 1100 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 580 0 0 {name=M15p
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
C {devices/lab_pin.sym} 1060 550 0 1 {name=lM15ps lab=sgn}
C {devices/lab_pin.sym} 1020 580 0 0 {name=lM15pg lab=ph_sh_b}
C {devices/lab_pin.sym} 1060 610 0 1 {name=lM15pd lab=vcmfb}
C {devices/lab_pin.sym} 1060 580 0 1 {name=lM15pb lab=vdda}
T {p half of the same switch, W 0.84} 1100 570 0 0 0.2 0.2 {}
