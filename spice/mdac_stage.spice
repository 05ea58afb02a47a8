* ==============================================================================
* mdac_stage.spice    1.5-bit MDAC stage with comparators and DAC decoder
* ==============================================================================

.subckt mdac_stage inp inn outp outn vrefp vrefn vcm vcmi thp thn
+ vbn vbnc vbpc vbcm smp smp_b smpe smpe_b amp amp_b
+ ph_ref ph_ref_b ph_sh ph_sh_b final hi lo vdda vssa vddd vssd

* ------------------------------------------------------------------------------
* Residue amplifier
* ------------------------------------------------------------------------------

xcore inp inn outp outn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ smp smp_b smpe smpe_b amp amp_b ph_ref ph_ref_b ph_sh ph_sh_b
+ dp dp_b dz dz_b dn dn_b vdda vssa mdac_core

* ------------------------------------------------------------------------------
* Threshold select
* ------------------------------------------------------------------------------
* The upper comparator moves to 0 V for the final bit. Stage A has the same
* switches with final tied low, so both stages load the ladder alike. final
* reaches the switch gates only through kit cells of the stage.

xfinal_buf final   vssd vssd vddd vddd final_d sky130_fd_sc_hd__buf_2
xfinal_inv final_d vssd vssd vddd vddd final_b sky130_fd_sc_hd__inv_2
xsel_thp   thp thh_p final_b final_d vdda vssa tg
xsel_cmp   vcm thh_p final_d final_b vdda vssa tg
xsel_thn   thn thh_n final_b final_d vdda vssa tg
xsel_cmn   vcm thh_n final_d final_b vdda vssa tg

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* Both strobe on smpe_b, the sampling instant of this stage. The lower one
* sees its thresholds swapped, so it trips at -150 mV.

xcomp_hi inp inn thh_p thh_n smpe_b hi_p hi_n vdda vssa comparator
xcomp_lo inp inn thn   thp   smpe_b lo_p lo_n vdda vssa comparator

* ------------------------------------------------------------------------------
* DAC decoder
* ------------------------------------------------------------------------------
* Each level needs a positive decision from its comparators, so a slow or
* missing decision leaves every DAC switch open instead of applying a stale
* level.

xdec_p  amp hi_p      vssd vssd vddd vddd dp sky130_fd_sc_hd__and2_2
xdec_n  amp lo_n      vssd vssd vddd vddd dn sky130_fd_sc_hd__and2_2
xdec_z  amp hi_n lo_p vssd vssd vddd vddd dz sky130_fd_sc_hd__and3_2
xinv_p  dp vssd vssd vddd vddd dp_b sky130_fd_sc_hd__inv_2
xinv_n  dn vssd vssd vddd vddd dn_b sky130_fd_sc_hd__inv_2
xinv_z  dz vssd vssd vddd vddd dz_b sky130_fd_sc_hd__inv_2

* raw code bits, buffered off the comparator latches
xbuf_hi hi_p vssd vssd vddd vddd hi sky130_fd_sc_hd__buf_1
xbuf_lo lo_n vssd vssd vddd vddd lo sky130_fd_sc_hd__buf_1

.ends mdac_stage
