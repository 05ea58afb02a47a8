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
* sky130_fd_sc_hd__dlygate4sd3_1 is not used because ngspice aborts on its
* 0.42/0.5 hvt pfet bin at ss and -40 C.

* Sampling edge lead. The line starts from clk_b and ends in two inverters, so
* each stage passes the same number of inversions between its request and its
* sampling tap, and the leads of both stages match.
xclk_b       clk                     vssd vssd vddd vddd clk_b         sky130_fd_sc_hd__inv_1
xlead_delay1 clk_b                   vssd vssd vddd vddd lead1_b       sky130_fd_sc_hd__clkdlybuf4s50_1
xlead_delay2 lead1_b                 vssd vssd vddd vddd lead2_b       sky130_fd_sc_hd__dlymetal6s6s_1
xlead_invert lead2_b                 vssd vssd vddd vddd lead3         sky130_fd_sc_hd__inv_1
xclk_lead_b  lead3                   vssd vssd vddd vddd clk_lead_b    sky130_fd_sc_hd__inv_1
xclk_lead    clk_lead_b              vssd vssd vddd vddd clk_lead      sky130_fd_sc_hd__inv_1

* Non-overlap gap. The delay cells rise slower than they fall, so inverters
* alternate with them and a clock edge crosses them rising and falling in
* turn. The first two inverters are slow ones to centre the gap in its limits
* at every corner.
xgap_delay1  clk_lead_b              vssd vssd vddd vddd gap1_b        sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert1 gap1_b                  vssd vssd vddd vddd gap2          sky130_fd_sc_hd__clkinvlp_2
xgap_delay2  gap2                    vssd vssd vddd vddd gap3          sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert2 gap3                    vssd vssd vddd vddd gap4_b        sky130_fd_sc_hd__clkinvlp_2
xgap_delay3  gap4_b                  vssd vssd vddd vddd gap5_b        sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert3 gap5_b                  vssd vssd vddd vddd gap6          sky130_fd_sc_hd__inv_1
xgap_delay4  gap6                    vssd vssd vddd vddd gap7          sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert4 gap7                    vssd vssd vddd vddd gap8_b        sky130_fd_sc_hd__inv_1
xgap_delay5  gap8_b                  vssd vssd vddd vddd clk_gap_b     sky130_fd_sc_hd__clkdlybuf4s50_1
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

* request and hold
xa_request_b clk a_amp_en            vssd vssd vddd vddd a_request_b   sky130_fd_sc_hd__nand2_1
xa_active    a_active_b phase2 a_request_b
+                                    vssd vssd vddd vddd a_active      sky130_fd_sc_hd__o21ai_0
xa_active_b  a_active                vssd vssd vddd vddd a_active_b    sky130_fd_sc_hd__inv_2

* phase logic
xa_sample    a_active phase2_b       vssd vssd vddd vddd a_sample      sky130_fd_sc_hd__nand2_1
xa_sample_b  a_sample                vssd vssd vddd vddd a_sample_b    sky130_fd_sc_hd__inv_2
xa_amplify_b a_active phase1         vssd vssd vddd vddd a_amplify_b   sky130_fd_sc_hd__nand2_1
xa_amplify   a_amplify_b             vssd vssd vddd vddd a_amplify     sky130_fd_sc_hd__inv_2

* output drivers
xa_smpe_o    a_active                vssd vssd vddd vddd a_smpe        sky130_fd_sc_hd__clkinv_4
xa_smpe_bo   a_active_b              vssd vssd vddd vddd a_smpe_b      sky130_fd_sc_hd__clkinv_4
xa_smp_o     a_sample_b              vssd vssd vddd vddd a_smp         sky130_fd_sc_hd__clkinv_4
xa_smp_bo    a_sample                vssd vssd vddd vddd a_smp_b       sky130_fd_sc_hd__clkinv_4
xa_amp_o     a_amplify_b             vssd vssd vddd vddd a_amp         sky130_fd_sc_hd__clkinv_4
xa_amp_bo    a_amplify               vssd vssd vddd vddd a_amp_b       sky130_fd_sc_hd__clkinv_4

* ------------------------------------------------------------------------------
* Stage B
* ------------------------------------------------------------------------------

* request and hold
xb_request_b clk_b b_amp_en          vssd vssd vddd vddd b_request_b   sky130_fd_sc_hd__nand2_1
xb_active    b_active_b phase1 b_request_b
+                                    vssd vssd vddd vddd b_active      sky130_fd_sc_hd__o21ai_0
xb_active_b  b_active                vssd vssd vddd vddd b_active_b    sky130_fd_sc_hd__inv_2

* phase logic
xb_sample    b_active phase1_b       vssd vssd vddd vddd b_sample      sky130_fd_sc_hd__nand2_1
xb_sample_b  b_sample                vssd vssd vddd vddd b_sample_b    sky130_fd_sc_hd__inv_2
xb_amplify_b b_active phase2         vssd vssd vddd vddd b_amplify_b   sky130_fd_sc_hd__nand2_1
xb_amplify   b_amplify_b             vssd vssd vddd vddd b_amplify     sky130_fd_sc_hd__inv_2

* output drivers
xb_smpe_o    b_active                vssd vssd vddd vddd b_smpe        sky130_fd_sc_hd__clkinv_4
xb_smpe_bo   b_active_b              vssd vssd vddd vddd b_smpe_b      sky130_fd_sc_hd__clkinv_4
xb_smp_o     b_sample_b              vssd vssd vddd vddd b_smp         sky130_fd_sc_hd__clkinv_4
xb_smp_bo    b_sample                vssd vssd vddd vddd b_smp_b       sky130_fd_sc_hd__clkinv_4
xb_amp_o     b_amplify_b             vssd vssd vddd vddd b_amp         sky130_fd_sc_hd__clkinv_4
xb_amp_bo    b_amplify               vssd vssd vddd vddd b_amp_b       sky130_fd_sc_hd__clkinv_4

.ends clkgen
