* ==============================================================================
* mdac_core.spice    1.5-bit MDAC core, OTA with flip-around capacitors
* ==============================================================================

.subckt mdac_core inp inn outp outn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ smp smp_b smpe smpe_b amp amp_b ph_ref ph_ref_b ph_sh ph_sh_b
+ dp dp_b dz dz_b dn dn_b vdda vssa

* ------------------------------------------------------------------------------
* Amplifier and common-mode feedback
* ------------------------------------------------------------------------------
* sump holds the charge of inp, so it drives the inverting input for outp.
* The loads sit on vbcm and the cmfb drives the tail, so its refresh level is
* the tail bias vbn.

xota  sumn sump outp outn vbcm vcmfb vbnc vbpc vdda vssa ota
xcmfb outp outn vcmfb vcm vbn ph_ref ph_ref_b ph_sh ph_sh_b vdda vssa cmfb

* ------------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------------
* Eight 0.25 pF units (11 x 11 um) in common centroid, two per capacitor,
* inside a ring of dummies. Unit order, two rows:
*   c1p1 c2n1 c2p1 c1n1
*   c1n2 c2p2 c2n2 c1p2
* Top plates (c0) on the summing nodes, away from the substrate, and the met3
* bottom plates (c1) on the switched nodes, which are driven.

xc1p1 sump b1p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1p2 sump b1p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2p1 sump b2p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2p2 sump b2p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1n1 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1n2 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n1 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n2 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ------------------------------------------------------------------------------
* Sampling switches
* ------------------------------------------------------------------------------
* Top-plate switches are one unit each to keep their charge injection small.
* Two units give about 1.4 kOhm at ss_cold (the front end measures 177 ohm at
* m = 16), so each switch settles 0.5 pF with a time constant under 1 ns.

xs1p  b1p  inp  smp  smp_b  vdda vssa tg m=2
xs2p  b2p  inp  smp  smp_b  vdda vssa tg m=2
xs1n  b1n  inn  smp  smp_b  vdda vssa tg m=2
xs2n  b2n  inn  smp  smp_b  vdda vssa tg m=2
xtp   sump vcmi smpe smpe_b vdda vssa tg m=1
xtn   sumn vcmi smpe smpe_b vdda vssa tg m=1
xsho  outp outn smp  smp_b  vdda vssa tg m=2

* ------------------------------------------------------------------------------
* Flip and DAC switches
* ------------------------------------------------------------------------------

xfp   b1p  outp  amp amp_b vdda vssa tg m=2
xfn   b1n  outn  amp amp_b vdda vssa tg m=2
xdpp  b2p  vrefp dp  dp_b  vdda vssa tg m=2
xdpn  b2n  vrefn dp  dp_b  vdda vssa tg m=2
xdzp  b2p  vcm   dz  dz_b  vdda vssa tg m=2
xdzn  b2n  vcm   dz  dz_b  vdda vssa tg m=2
xdnp  b2p  vrefn dn  dn_b  vdda vssa tg m=2
xdnn  b2n  vrefp dn  dn_b  vdda vssa tg m=2

.ends mdac_core
