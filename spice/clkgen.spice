* ==============================================================================
* clkgen.spice    Non-overlapping stage and cmfb phases in kit cells
* ==============================================================================
* One delay line on the clock serves both stages and the cmfb phases. Every
* phase starts from one tap and ends from the other, so the gap is the delay
* between the taps. sky130_fd_sc_hd__dlygate4sd3_1 is not used because ngspice
* aborts on its 0.42/0.5 hvt pfet bin at ss and -40 C.

.subckt clkgen clk a_amp_en b_amp_en
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b
+ ph1 ph1_b ph2 ph2_b vddd vssd

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
* The delay cells rise slower than they fall, so an inverter precedes each one
* and every clock edge crosses equal numbers of rising and falling cells. Each
* tap has a complement one inverter later, which stage B and the complement
* outputs use.

* sampling edge lead
xclk_b       clk                     vssd vssd vddd vddd clk_b         sky130_fd_sc_hd__inv_1
xlead_delay1 clk_b                   vssd vssd vddd vddd lead1_b       sky130_fd_sc_hd__clkdlybuf4s50_1
xlead_invert lead1_b                 vssd vssd vddd vddd lead2         sky130_fd_sc_hd__inv_1
xlead_delay2 lead2                   vssd vssd vddd vddd clk_lead      sky130_fd_sc_hd__clkdlybuf4s50_1

* non-overlap gap
xgap_invert1 clk_lead                vssd vssd vddd vddd clk_lead_b    sky130_fd_sc_hd__inv_2
xgap_delay1  clk_lead_b              vssd vssd vddd vddd gap1_b        sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert2 gap1_b                  vssd vssd vddd vddd gap2          sky130_fd_sc_hd__inv_1
xgap_delay2  gap2                    vssd vssd vddd vddd gap3          sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert3 gap3                    vssd vssd vddd vddd gap4_b        sky130_fd_sc_hd__inv_1
xgap_delay3  gap4_b                  vssd vssd vddd vddd gap5_b        sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert4 gap5_b                  vssd vssd vddd vddd gap6          sky130_fd_sc_hd__inv_1
xgap_delay4  gap6                    vssd vssd vddd vddd clk_gap       sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_invert5 clk_gap                 vssd vssd vddd vddd clk_gap_b     sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Stage A
* ------------------------------------------------------------------------------
* a_active is set by the request and held by clk_gap, so an enable that
* changes just after the clock falls can't cut the amplify phase short.

* request and hold
xa_request_b clk a_amp_en            vssd vssd vddd vddd a_request_b   sky130_fd_sc_hd__nand2_1
xa_active_b  a_active clk_gap a_request_b
+                                    vssd vssd vddd vddd a_active_b    sky130_fd_sc_hd__a21boi_0
xa_active    a_active_b              vssd vssd vddd vddd a_active      sky130_fd_sc_hd__clkinv_2

* phase logic
xa_sample    clk_lead clk_gap a_active
+                                    vssd vssd vddd vddd a_sample      sky130_fd_sc_hd__o21ai_0
xa_sample_b  a_sample                vssd vssd vddd vddd a_sample_b    sky130_fd_sc_hd__clkinv_2
xa_amplify_b a_active clk_lead clk_gap
+                                    vssd vssd vddd vddd a_amplify_b   sky130_fd_sc_hd__nand3_1
xa_amplify   a_amplify_b             vssd vssd vddd vddd a_amplify     sky130_fd_sc_hd__clkinv_2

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
xb_active_b  b_active clk_gap_b b_request_b
+                                    vssd vssd vddd vddd b_active_b    sky130_fd_sc_hd__a21boi_0
xb_active    b_active_b              vssd vssd vddd vddd b_active      sky130_fd_sc_hd__clkinv_2

* phase logic
xb_sample    clk_lead_b clk_gap_b b_active
+                                    vssd vssd vddd vddd b_sample      sky130_fd_sc_hd__o21ai_0
xb_sample_b  b_sample                vssd vssd vddd vddd b_sample_b    sky130_fd_sc_hd__clkinv_2
xb_amplify_b b_active clk_lead_b clk_gap_b
+                                    vssd vssd vddd vddd b_amplify_b   sky130_fd_sc_hd__nand3_1
xb_amplify   b_amplify_b             vssd vssd vddd vddd b_amplify     sky130_fd_sc_hd__clkinv_2

* output drivers
xb_smpe_o    b_active                vssd vssd vddd vddd b_smpe        sky130_fd_sc_hd__clkinv_4
xb_smpe_bo   b_active_b              vssd vssd vddd vddd b_smpe_b      sky130_fd_sc_hd__clkinv_4
xb_smp_o     b_sample_b              vssd vssd vddd vddd b_smp         sky130_fd_sc_hd__clkinv_4
xb_smp_bo    b_sample                vssd vssd vddd vddd b_smp_b       sky130_fd_sc_hd__clkinv_4
xb_amp_o     b_amplify_b             vssd vssd vddd vddd b_amp         sky130_fd_sc_hd__clkinv_4
xb_amp_bo    b_amplify               vssd vssd vddd vddd b_amp_b       sky130_fd_sc_hd__clkinv_4

* ------------------------------------------------------------------------------
* Free-running cmfb phases
* ------------------------------------------------------------------------------

* phase logic, ph1 while clk is high
xph1_b       clk_lead clk_gap        vssd vssd vddd vddd phase1_b      sky130_fd_sc_hd__nand2_1
xph1         phase1_b                vssd vssd vddd vddd phase1        sky130_fd_sc_hd__clkinv_2
xph2_b       clk_lead_b clk_gap_b    vssd vssd vddd vddd phase2_b      sky130_fd_sc_hd__nand2_1
xph2         phase2_b                vssd vssd vddd vddd phase2        sky130_fd_sc_hd__clkinv_2

* output drivers
xph1_o       phase1_b                vssd vssd vddd vddd ph1           sky130_fd_sc_hd__clkinv_4
xph1_bo      phase1                  vssd vssd vddd vddd ph1_b         sky130_fd_sc_hd__clkinv_4
xph2_o       phase2_b                vssd vssd vddd vddd ph2           sky130_fd_sc_hd__clkinv_4
xph2_bo      phase2                  vssd vssd vddd vddd ph2_b         sky130_fd_sc_hd__clkinv_4

.ends clkgen
