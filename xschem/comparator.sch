v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM threshold comparator with set-reset latch} 0 -1200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -1100 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} 40 -1080 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} 40 -1060 0 0 {name=p2 lab=thp}
C {devices/ipin.sym} 40 -1040 0 0 {name=p3 lab=thn}
C {devices/ipin.sym} 40 -1020 0 0 {name=p4 lab=clk}
C {devices/opin.sym} 40 -1000 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 -980 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 40 -960 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} 40 -940 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l0 lab=tail}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l2 lab=vssa}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l3 lab=vssa}
T {tail switch, W 4 for decisions within 1 ns at ss_cold} 270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 -530 0 1 {name=l4 lab=dp}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l7 lab=vssa}
T {input pair, W/L 4/0.5, comparator offset sigma 7.7 mV} 270 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l8 lab=dp}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l9 lab=thn}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l11 lab=vssa}
T {threshold pair, matches the input pair} 670 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M4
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
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l12 lab=dn}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l15 lab=vssa}
T {input pair, as M2} 1070 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M5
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
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l16 lab=dn}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l17 lab=thp}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l19 lab=vssa}
T {threshold pair, as M3} 1470 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M6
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
C {devices/lab_pin.sym} 220 -730 0 1 {name=l20 lab=xp}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l22 lab=dp}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l23 lab=vssa}
T {latch n, W 2 for regeneration} 270 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=M7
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l24 lab=xn}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l26 lab=dn}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l27 lab=vssa}
T {latch n, as M6} 670 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=M8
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
C {devices/lab_pin.sym} 220 -930 0 1 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l29 lab=xn}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l30 lab=xp}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l31 lab=vdda}
T {latch p, W 2 for regeneration} 270 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=M9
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
C {devices/lab_pin.sym} 620 -930 0 1 {name=l32 lab=vdda}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l33 lab=xp}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l34 lab=xn}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l35 lab=vdda}
T {latch p, as M8} 670 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=M10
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
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l38 lab=xp}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l39 lab=vdda}
T {reset, W 1, small to limit clock load} 1070 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=M11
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
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l42 lab=xn}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l43 lab=vdda}
T {reset, as M10} 1470 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M12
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
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l44 lab=vdda}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l46 lab=dp}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l47 lab=vdda}
T {reset of the pair drain, as M10} 1070 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M13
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
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l48 lab=vdda}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l49 lab=clk}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l50 lab=dn}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l51 lab=vdda}
T {reset of the pair drain, as M10} 1470 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=M14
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
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l52 lab=vdda}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l53 lab=xp}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l54 lab=setp}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l55 lab=vdda}
T {weak p, trips low so a common-mode dip never sets} 2070 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -700 0 0 {name=M15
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
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l56 lab=setp}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l57 lab=xp}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l59 lab=vssa}
T {strong n, as the note on M14} 2070 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=M16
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
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l60 lab=vdda}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l61 lab=xn}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l62 lab=setn}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l63 lab=vdda}
T {as M14} 2470 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=M17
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
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l64 lab=setn}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l65 lab=xn}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l67 lab=vssa}
T {as M15} 2470 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=M18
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
C {devices/lab_pin.sym} 2820 -930 0 1 {name=l68 lab=vdda}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l69 lab=clk}
C {devices/lab_pin.sym} 2820 -870 0 1 {name=l70 lab=clk_b}
C {devices/lab_pin.sym} 2820 -900 0 1 {name=l71 lab=vdda}
T {minimum logic} 2870 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -700 0 0 {name=M19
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
C {devices/lab_pin.sym} 2820 -730 0 1 {name=l72 lab=clk_b}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 2820 -670 0 1 {name=l74 lab=vssa}
C {devices/lab_pin.sym} 2820 -700 0 1 {name=l75 lab=vssa}
T {minimum logic} 2870 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -900 0 0 {name=M20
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
C {devices/lab_pin.sym} 3220 -930 0 1 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 3180 -900 0 0 {name=l77 lab=setp}
C {devices/lab_pin.sym} 3220 -870 0 1 {name=l78 lab=holdp_m}
C {devices/lab_pin.sym} 3220 -900 0 1 {name=l79 lab=vdda}
T {nor2 series p, twice n} 3270 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=M21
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
C {devices/lab_pin.sym} 3220 -730 0 1 {name=l80 lab=holdp_m}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 3220 -670 0 1 {name=l82 lab=holdp}
C {devices/lab_pin.sym} 3220 -700 0 1 {name=l83 lab=vdda}
T {nor2 series p, twice n} 3270 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -500 0 0 {name=M22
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
C {devices/lab_pin.sym} 3220 -530 0 1 {name=l84 lab=holdp}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l85 lab=setp}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=l86 lab=vssa}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l87 lab=vssa}
T {minimum logic} 3270 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=M23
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
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l88 lab=holdp}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l90 lab=vssa}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l91 lab=vssa}
T {minimum logic} 3270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -900 0 0 {name=M24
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
C {devices/lab_pin.sym} 3620 -930 0 1 {name=l92 lab=vdda}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=l93 lab=clk_b}
C {devices/lab_pin.sym} 3620 -870 0 1 {name=l94 lab=outp_m1}
C {devices/lab_pin.sym} 3620 -900 0 1 {name=l95 lab=vdda}
T {nor3 series p, three times n} 3670 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=M25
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
C {devices/lab_pin.sym} 3620 -730 0 1 {name=l96 lab=outp_m1}
C {devices/lab_pin.sym} 3580 -700 0 0 {name=l97 lab=outn}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l98 lab=outp_m2}
C {devices/lab_pin.sym} 3620 -700 0 1 {name=l99 lab=vdda}
T {nor3 series p, three times n} 3670 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=M26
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
C {devices/lab_pin.sym} 3620 -530 0 1 {name=l100 lab=outp_m2}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l101 lab=holdp}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=l102 lab=outp}
C {devices/lab_pin.sym} 3620 -500 0 1 {name=l103 lab=vdda}
T {nor3 series p, three times n} 3670 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=M27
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
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l104 lab=outp}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l105 lab=clk_b}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l106 lab=vssa}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l107 lab=vssa}
T {minimum logic} 3670 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=M28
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
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l108 lab=outp}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l109 lab=outn}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l110 lab=vssa}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l111 lab=vssa}
T {minimum logic} 3670 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=M29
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
C {devices/lab_pin.sym} 3620 70 0 1 {name=l112 lab=outp}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l113 lab=holdp}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l114 lab=vssa}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l115 lab=vssa}
T {minimum logic} 3670 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -900 0 0 {name=M30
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
C {devices/lab_pin.sym} 4220 -930 0 1 {name=l116 lab=vdda}
C {devices/lab_pin.sym} 4180 -900 0 0 {name=l117 lab=setn}
C {devices/lab_pin.sym} 4220 -870 0 1 {name=l118 lab=holdn_m}
C {devices/lab_pin.sym} 4220 -900 0 1 {name=l119 lab=vdda}
T {as M20} 4270 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -700 0 0 {name=M31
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
C {devices/lab_pin.sym} 4220 -730 0 1 {name=l120 lab=holdn_m}
C {devices/lab_pin.sym} 4180 -700 0 0 {name=l121 lab=outn}
C {devices/lab_pin.sym} 4220 -670 0 1 {name=l122 lab=holdn}
C {devices/lab_pin.sym} 4220 -700 0 1 {name=l123 lab=vdda}
T {as M21} 4270 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -500 0 0 {name=M32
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
C {devices/lab_pin.sym} 4220 -530 0 1 {name=l124 lab=holdn}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=l125 lab=setn}
C {devices/lab_pin.sym} 4220 -470 0 1 {name=l126 lab=vssa}
C {devices/lab_pin.sym} 4220 -500 0 1 {name=l127 lab=vssa}
T {minimum logic} 4270 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -300 0 0 {name=M33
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
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l128 lab=holdn}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l129 lab=outn}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l130 lab=vssa}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l131 lab=vssa}
T {minimum logic} 4270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -900 0 0 {name=M34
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
C {devices/lab_pin.sym} 4620 -930 0 1 {name=l132 lab=vdda}
C {devices/lab_pin.sym} 4580 -900 0 0 {name=l133 lab=clk_b}
C {devices/lab_pin.sym} 4620 -870 0 1 {name=l134 lab=outn_m1}
C {devices/lab_pin.sym} 4620 -900 0 1 {name=l135 lab=vdda}
T {as M24} 4670 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -700 0 0 {name=M35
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
C {devices/lab_pin.sym} 4620 -730 0 1 {name=l136 lab=outn_m1}
C {devices/lab_pin.sym} 4580 -700 0 0 {name=l137 lab=outp}
C {devices/lab_pin.sym} 4620 -670 0 1 {name=l138 lab=outn_m2}
C {devices/lab_pin.sym} 4620 -700 0 1 {name=l139 lab=vdda}
T {as M25} 4670 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -500 0 0 {name=M36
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
C {devices/lab_pin.sym} 4620 -530 0 1 {name=l140 lab=outn_m2}
C {devices/lab_pin.sym} 4580 -500 0 0 {name=l141 lab=holdn}
C {devices/lab_pin.sym} 4620 -470 0 1 {name=l142 lab=outn}
C {devices/lab_pin.sym} 4620 -500 0 1 {name=l143 lab=vdda}
T {as M26} 4670 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -300 0 0 {name=M37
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
C {devices/lab_pin.sym} 4620 -330 0 1 {name=l144 lab=outn}
C {devices/lab_pin.sym} 4580 -300 0 0 {name=l145 lab=clk_b}
C {devices/lab_pin.sym} 4620 -270 0 1 {name=l146 lab=vssa}
C {devices/lab_pin.sym} 4620 -300 0 1 {name=l147 lab=vssa}
T {minimum logic} 4670 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -100 0 0 {name=M38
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
C {devices/lab_pin.sym} 4620 -130 0 1 {name=l148 lab=outn}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l149 lab=outp}
C {devices/lab_pin.sym} 4620 -70 0 1 {name=l150 lab=vssa}
C {devices/lab_pin.sym} 4620 -100 0 1 {name=l151 lab=vssa}
T {minimum logic} 4670 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 100 0 0 {name=M39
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
C {devices/lab_pin.sym} 4620 70 0 1 {name=l152 lab=outn}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l153 lab=holdn}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l154 lab=vssa}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l155 lab=vssa}
T {minimum logic} 4670 90 0 0 0.2 0.2 {}
