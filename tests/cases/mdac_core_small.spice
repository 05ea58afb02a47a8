* Made-up test input for tests/opened.test: a reduced mdac_core, not a circuit
.subckt other a b
X9 a sump b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt mdac_core inp inn outp outn vcmi vdda vssa
X1 xn sump tail vssa sky130_fd_pr__nfet_01v8 w=10 l=1
X2 xp sumn tail vssa
+ sky130_fd_pr__nfet_01v8 w=10 l=1
X3 yp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1
X4 outp smp outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X5 sump b1p sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 b2p sump sky130_fd_pr__cap_mim_m3_1 l=12 w=10
C1 sump b1p 2e-14
C2 outp sump 1e-15
C3 sump sumn 3e-15
C4 sump vssa 4e-15
C5 vbn sump 5e-15
C6 b1n sump 6e-16
C7 outn outp 9e-15
.ends mdac_core
