* ==============================================================================
* clkgen.spice    Non-overlapping stage and cmfb phases in kit cells
* ==============================================================================

.subckt clkgen clk a_amp_en b_amp_en
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b
+ ph1 ph1_b ph2 ph2_b vddd vssd

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
* The lead and the gap are RC sections of res_high_po and an nfet gate, read
* by kit inverters. Kit cells alone spread 2.16 to 1 from ff, -40 C to ss,
* 125 C, more than the 2 to 1 window of either figure, while a two-section
* line of this kind spreads 1.6 to 1 over the eight corners, most of it the
* resistor corner. Every clock edge crosses one section rising and the other
* falling, so both edges see about the same delay.
*
* The nfet gate holds little charge until its channel inverts, so at a slow
* corner its higher threshold shortens the rising section. The same line with
* a MIM capacitor, which moves with the resistor in the cap corner, spread
* 2.4 to 1. The readers are inv_2, with which the line spread 1.61 to 1
* against 1.64 to 1 with inv_1.
*
* sky130_fd_sc_hd__dlygate4sd3_1 is not used because ngspice aborts on its
* 0.42/0.5 hvt pfet bin at ss and -40 C.

* Sampling edge lead. The line starts from clk_b and has two inverters, so
* each stage passes the same number of inversions between its request and its
* sampling tap, and the leads of both stages match.
xclk_b       clk                     vssd vssd vddd vddd clk_b         sky130_fd_sc_hd__inv_1

* lead RC, 20 kohm and 27 fF a section to centre the lead in its window
xlead_r1     clk_b lead_rc1 vssd     sky130_fd_pr__res_high_po W=0.35 L=19
xlead_c1     vssd lead_rc1 vssd vssd sky130_fd_pr__nfet_01v8   W=4 L=0.82
+                                    ad=1.16 as=1.16 pd=8.58 ps=8.58
xlead_read1  lead_rc1                vssd vssd vddd vddd lead_mid      sky130_fd_sc_hd__inv_2
xlead_r2     lead_mid lead_rc2 vssd  sky130_fd_pr__res_high_po W=0.35 L=19
xlead_c2     vssd lead_rc2 vssd vssd sky130_fd_pr__nfet_01v8   W=4 L=0.82
+                                    ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_lead_b  lead_rc2                vssd vssd vddd vddd clk_lead_b    sky130_fd_sc_hd__inv_2
xclk_lead    clk_lead_b              vssd vssd vddd vddd clk_lead      sky130_fd_sc_hd__inv_1

* Non-overlap gap. The inverter in front keeps the gap resistor off
* clk_lead_b. Loaded straight by the resistor, that slow-input inverter
* switched up to 0.19 ns later at ss_cold and set the leads of the two stages
* 0.13 ns apart.
xgap_drive   clk_lead_b              vssd vssd vddd vddd gap_in        sky130_fd_sc_hd__inv_1

* gap RC, 20 kohm and 61 fF a section to centre the gap in its window
xgap_r1      gap_in gap_rc1 vssd     sky130_fd_pr__res_high_po W=0.35 L=19
xgap_c1      vssd gap_rc1 vssd vssd  sky130_fd_pr__nfet_01v8   W=4 L=1.83
+                                    ad=1.16 as=1.16 pd=8.58 ps=8.58
xgap_read1   gap_rc1                 vssd vssd vddd vddd gap_mid_b     sky130_fd_sc_hd__inv_2
xgap_r2      gap_mid_b gap_rc2 vssd  sky130_fd_pr__res_high_po W=0.35 L=19
xgap_c2      vssd gap_rc2 vssd vssd  sky130_fd_pr__nfet_01v8   W=4 L=1.83
+                                    ad=1.16 as=1.16 pd=8.58 ps=8.58
xgap_read2   gap_rc2                 vssd vssd vddd vddd gap_out       sky130_fd_sc_hd__inv_2
xclk_gap_b   gap_out                 vssd vssd vddd vddd clk_gap_b     sky130_fd_sc_hd__inv_1
xclk_gap     clk_gap_b               vssd vssd vddd vddd clk_gap       sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Free-running cmfb phases
* ------------------------------------------------------------------------------
* Every phase is the NAND of two taps, so it rises and falls through the same
* gates and the gaps after both clock edges match. The stages gate the same
* nodes.

* phase logic, ph1 while clk is high
xph1_b       clk_lead clk_gap        vssd vssd vddd vddd phase1_b      sky130_fd_sc_hd__nand2_1
xph1         phase1_b                vssd vssd vddd vddd phase1        sky130_fd_sc_hd__inv_2
xph2_b       clk_lead_b clk_gap_b    vssd vssd vddd vddd phase2_b      sky130_fd_sc_hd__nand2_1
xph2         phase2_b                vssd vssd vddd vddd phase2        sky130_fd_sc_hd__inv_2

* output drivers
xph1_o       phase1_b                vssd vssd vddd vddd ph1           sky130_fd_sc_hd__clkinv_4
xph1_bo      phase1                  vssd vssd vddd vddd ph1_b         sky130_fd_sc_hd__clkinv_4
xph2_o       phase2_b                vssd vssd vddd vddd ph2           sky130_fd_sc_hd__clkinv_4
xph2_bo      phase2                  vssd vssd vddd vddd ph2_b         sky130_fd_sc_hd__clkinv_4

* ------------------------------------------------------------------------------
* Stage A
* ------------------------------------------------------------------------------
* a_active is set by the request and held until phase2 rises, so an enable
* that changes just after the clock falls can't cut the amplify phase short,
* and smpe closes no earlier than smp.
*
* The stage switches have clkinv_8 drivers, and the gates ahead of them are
* upsized to match. Into 0.3 pF a clkinv_4 falls 0.18 ns slower than it rises
* at ss, 125 C and 0.08 ns faster at ff, -40 C. That skew between a switch
* and its complement spread the early lead over 0.53 ns at ss, 125 C, more
* than its 0.5 ns window. The sample complement is an inv_6, because its
* delay adds to the skew between smp and smp_b as sampling ends.
*
* smpe follows a_active through a delay cell, which takes out about as much
* gate delay as the lead path adds, so the lead is mostly its RC.

* request and hold
xa_request_b clk a_amp_en            vssd vssd vddd vddd a_request_b   sky130_fd_sc_hd__nand2_1
xa_active    a_active_b phase2 a_request_b
+                                    vssd vssd vddd vddd a_active      sky130_fd_sc_hd__o21ai_2
xa_active_b  a_active                vssd vssd vddd vddd a_active_b    sky130_fd_sc_hd__inv_2

* phase logic
xa_sample    a_active phase2_b       vssd vssd vddd vddd a_sample      sky130_fd_sc_hd__nand2_2
xa_sample_b  a_sample                vssd vssd vddd vddd a_sample_b    sky130_fd_sc_hd__inv_6
xa_amplify_b a_active phase1         vssd vssd vddd vddd a_amplify_b   sky130_fd_sc_hd__nand2_2
xa_amplify   a_amplify_b             vssd vssd vddd vddd a_amplify     sky130_fd_sc_hd__inv_4
xa_early     a_active                vssd vssd vddd vddd a_early       sky130_fd_sc_hd__clkdlybuf4s50_1
xa_early_b   a_early                 vssd vssd vddd vddd a_early_b     sky130_fd_sc_hd__inv_2

* output drivers
xa_smpe_o    a_early                 vssd vssd vddd vddd a_smpe        sky130_fd_sc_hd__clkinv_8
xa_smpe_bo   a_early_b               vssd vssd vddd vddd a_smpe_b      sky130_fd_sc_hd__clkinv_8
xa_smp_o     a_sample_b              vssd vssd vddd vddd a_smp         sky130_fd_sc_hd__clkinv_8
xa_smp_bo    a_sample                vssd vssd vddd vddd a_smp_b       sky130_fd_sc_hd__clkinv_8
xa_amp_o     a_amplify_b             vssd vssd vddd vddd a_amp         sky130_fd_sc_hd__clkinv_8
xa_amp_bo    a_amplify               vssd vssd vddd vddd a_amp_b       sky130_fd_sc_hd__clkinv_8

* ------------------------------------------------------------------------------
* Stage B
* ------------------------------------------------------------------------------

* request and hold
xb_request_b clk_b b_amp_en          vssd vssd vddd vddd b_request_b   sky130_fd_sc_hd__nand2_1
xb_active    b_active_b phase1 b_request_b
+                                    vssd vssd vddd vddd b_active      sky130_fd_sc_hd__o21ai_2
xb_active_b  b_active                vssd vssd vddd vddd b_active_b    sky130_fd_sc_hd__inv_2

* phase logic
xb_sample    b_active phase1_b       vssd vssd vddd vddd b_sample      sky130_fd_sc_hd__nand2_2
xb_sample_b  b_sample                vssd vssd vddd vddd b_sample_b    sky130_fd_sc_hd__inv_6
xb_amplify_b b_active phase2         vssd vssd vddd vddd b_amplify_b   sky130_fd_sc_hd__nand2_2
xb_amplify   b_amplify_b             vssd vssd vddd vddd b_amplify     sky130_fd_sc_hd__inv_4
xb_early     b_active                vssd vssd vddd vddd b_early       sky130_fd_sc_hd__clkdlybuf4s50_1
xb_early_b   b_early                 vssd vssd vddd vddd b_early_b     sky130_fd_sc_hd__inv_2

* output drivers
xb_smpe_o    b_early                 vssd vssd vddd vddd b_smpe        sky130_fd_sc_hd__clkinv_8
xb_smpe_bo   b_early_b               vssd vssd vddd vddd b_smpe_b      sky130_fd_sc_hd__clkinv_8
xb_smp_o     b_sample_b              vssd vssd vddd vddd b_smp         sky130_fd_sc_hd__clkinv_8
xb_smp_bo    b_sample                vssd vssd vddd vddd b_smp_b       sky130_fd_sc_hd__clkinv_8
xb_amp_o     b_amplify_b             vssd vssd vddd vddd b_amp         sky130_fd_sc_hd__clkinv_8
xb_amp_bo    b_amplify               vssd vssd vddd vddd b_amp_b       sky130_fd_sc_hd__clkinv_8

.ends clkgen
