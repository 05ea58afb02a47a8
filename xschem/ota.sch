v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  telescopic cascode OTA, NMOS input} -260 -720 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 -200 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} 540 -200 0 1 {name=p1 lab=inn}
C {devices/opin.sym} 540 -380 0 0 {name=p2 lab=outp}
C {devices/opin.sym} 100 -380 0 1 {name=p3 lab=outn}
C {devices/ipin.sym} 280 -510 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} 220 -60 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} 280 -290 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} 280 -410 0 0 {name=p7 lab=vbpc}
C {devices/iopin.sym} 100 -620 0 1 {name=p8 lab=vdda}
C {devices/iopin.sym} 100 20 0 1 {name=p9 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M1
L=1
W=104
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -200 0 0 {name=M2
L=0.7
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
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 1 {name=M3
L=0.7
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
C {sky130_fd_pr/nfet_01v8.sym} 220 -320 0 1 {name=M4
L=0.5
W=60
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
C {sky130_fd_pr/nfet_01v8.sym} 420 -320 0 0 {name=M5
L=0.5
W=60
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
C {sky130_fd_pr/pfet_01v8.sym} 220 -440 0 1 {name=M6
L=0.5
W=60
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -440 0 0 {name=M7
L=0.5
W=60
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 220 -540 0 1 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -540 0 0 {name=M9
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
N 100 -620 200 -620 {lab=vdda}
N 200 -620 440 -620 {lab=vdda}
N 200 -620 200 -570 {lab=vdda}
N 440 -620 440 -570 {lab=vdda}
N 320 -30 320 20 {lab=vssa}
N 100 20 320 20 {lab=vssa}
N 200 -510 200 -470 {lab=yn}
N 440 -510 440 -470 {lab=yp}
N 200 -410 200 -380 {lab=outn}
N 200 -380 200 -350 {lab=outn}
N 100 -380 200 -380 {lab=outn}
N 440 -410 440 -380 {lab=outp}
N 440 -380 440 -350 {lab=outp}
N 440 -380 540 -380 {lab=outp}
N 200 -290 200 -230 {lab=xn}
N 440 -290 440 -230 {lab=xp}
N 200 -170 200 -120 {lab=tail}
N 440 -170 440 -120 {lab=tail}
N 200 -120 320 -120 {lab=tail}
N 320 -120 440 -120 {lab=tail}
N 320 -120 320 -90 {lab=tail}
N 220 -60 280 -60 {lab=vcmfb}
N 100 -200 160 -200 {lab=inp}
N 480 -200 540 -200 {lab=inn}
N 240 -540 320 -540 {lab=vbp}
N 320 -540 400 -540 {lab=vbp}
N 320 -540 320 -510 {lab=vbp}
N 280 -510 320 -510 {lab=vbp}
N 240 -440 320 -440 {lab=vbpc}
N 320 -440 400 -440 {lab=vbpc}
N 320 -440 320 -410 {lab=vbpc}
N 280 -410 320 -410 {lab=vbpc}
N 240 -320 320 -320 {lab=vbnc}
N 320 -320 400 -320 {lab=vbnc}
N 320 -320 320 -290 {lab=vbnc}
N 280 -290 320 -290 {lab=vbnc}
N 200 -540 110 -540 {lab=vdda}
C {devices/lab_pin.sym} 110 -540 0 0 {name=l37 lab=vdda}
N 200 -440 110 -440 {lab=vdda}
C {devices/lab_pin.sym} 110 -440 0 0 {name=l39 lab=vdda}
N 200 -320 110 -320 {lab=vssa}
C {devices/lab_pin.sym} 110 -320 0 0 {name=l41 lab=vssa}
N 440 -540 530 -540 {lab=vdda}
C {devices/lab_pin.sym} 530 -540 0 1 {name=l43 lab=vdda}
N 440 -440 530 -440 {lab=vdda}
C {devices/lab_pin.sym} 530 -440 0 1 {name=l45 lab=vdda}
N 440 -320 530 -320 {lab=vssa}
C {devices/lab_pin.sym} 530 -320 0 1 {name=l47 lab=vssa}
N 320 -60 410 -60 {lab=vssa}
C {devices/lab_pin.sym} 410 -60 0 1 {name=l49 lab=vssa}
N 200 -200 320 -200 {lab=vssa}
N 320 -200 440 -200 {lab=vssa}
N 320 -200 320 -160 {lab=vssa}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l53 lab=vssa}
C {devices/lab_wire.sym} 200 -490 0 0 {name=l54 lab=yn}
C {devices/lab_wire.sym} 440 -490 0 0 {name=l55 lab=yp}
C {devices/lab_wire.sym} 200 -260 0 0 {name=l56 lab=xn}
C {devices/lab_wire.sym} 440 -260 0 0 {name=l57 lab=xp}
C {devices/lab_wire.sym} 260 -120 0 0 {name=l58 lab=tail}
T {load, 30/1 in triode on a fixed gate, its low and steady resistance sets the gain} 40 -550 0 1 0.2 0.2 {}
T {p cascode, 60/0.5 for a low saturation voltage at the top of the swing} 40 -450 0 1 0.2 0.2 {}
T {n cascode, 60/0.5 for a low saturation voltage at the bottom of the swing} 40 -330 0 1 0.2 0.2 {}
T {input pair, 100/0.7, area for offset, L below 1 to cut the gate load on the summing nodes} 80 -235 0 1 0.2 0.2 {}
T {load, 30/1 in triode on a fixed gate, its low and steady resistance sets the gain} 600 -550 0 0 0.2 0.2 {}
T {p cascode, 60/0.5 for a low saturation voltage at the top of the swing} 600 -450 0 0 0.2 0.2 {}
T {n cascode, 60/0.5 for a low saturation voltage at the bottom of the swing} 600 -330 0 0 0.2 0.2 {}
T {input pair, 100/0.7, area for offset, L below 1 to cut the gate load on the summing nodes} 560 -235 0 0 0.2 0.2 {}
T {tail, 104/1, common-mode control on its gate, because the triode loads have too little gain for it, sized so its gate rests near vbn} 470 -70 0 0 0.2 0.2 {}
