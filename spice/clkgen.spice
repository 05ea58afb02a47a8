* ==============================================================================
* clkgen.spice    Non-overlapping stage and cmfb phases in kit cells
* ==============================================================================
* Each phase pair comes from a cross-coupled NOR latch whose feedback is taken
* from the loaded outputs through kit delay cells, so the gap holds whatever
* the load. sky130_fd_sc_hd__dlygate4sd3_1 is not used because ngspice aborts
* on its 0.42/0.5 hvt pfet bin at ss and -40 C.

.subckt clkgen clk a_amp_en b_amp_en
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b
+ ph1 ph1_b ph2 ph2_b vddd vssd

* ------------------------------------------------------------------------------
* Clock input and requests
* ------------------------------------------------------------------------------

xclk_b       clk                     vssd vssd vddd vddd clk_b         sky130_fd_sc_hd__inv_2
xa_request_b clk a_amp_en            vssd vssd vddd vddd a_request_b   sky130_fd_sc_hd__nand2_1
xa_request   a_request_b             vssd vssd vddd vddd a_request     sky130_fd_sc_hd__inv_1
xb_request_b clk b_amp_en            vssd vssd vddd vddd b_request_b   sky130_fd_sc_hd__nand2b_1
xb_request   b_request_b             vssd vssd vddd vddd b_request     sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Stage A
* ------------------------------------------------------------------------------

* non-overlap latch
xa_sample    a_request a_amp_late    vssd vssd vddd vddd a_sample      sky130_fd_sc_hd__nor2_1
xa_amplify   a_request_b a_smp_late  vssd vssd vddd vddd a_amplify     sky130_fd_sc_hd__nor2_1

* sampling edge lead, smpe opens before smp
xa_lead1     a_sample                vssd vssd vddd vddd a_lead1       sky130_fd_sc_hd__clkdlybuf4s50_1
xa_lead2     a_lead1                 vssd vssd vddd vddd a_lead2       sky130_fd_sc_hd__clkdlybuf4s50_1
xa_lead3     a_lead2                 vssd vssd vddd vddd a_sample_late sky130_fd_sc_hd__clkdlybuf4s15_1
xa_early_b   a_sample a_sample_late  vssd vssd vddd vddd a_early_b     sky130_fd_sc_hd__nand2_1

* feedback delays
xa_smp_d1    a_smp                   vssd vssd vddd vddd a_smp_d1      sky130_fd_sc_hd__clkdlybuf4s50_1
xa_smp_d2    a_smp_d1                vssd vssd vddd vddd a_smp_d2      sky130_fd_sc_hd__clkdlybuf4s50_1
xa_smp_d3    a_smp_d2                vssd vssd vddd vddd a_smp_d3      sky130_fd_sc_hd__clkdlybuf4s50_1
xa_smp_d4    a_smp_d3                vssd vssd vddd vddd a_smp_late    sky130_fd_sc_hd__clkdlybuf4s50_1
xa_amp_d1    a_amp                   vssd vssd vddd vddd a_amp_d1      sky130_fd_sc_hd__clkdlybuf4s50_1
xa_amp_d2    a_amp_d1                vssd vssd vddd vddd a_amp_late    sky130_fd_sc_hd__clkdlybuf4s18_1

* output drivers, clock inverters for equal rise and fall
xa_smp_p     a_sample_late           vssd vssd vddd vddd a_smp_n       sky130_fd_sc_hd__clkinv_1
xa_smp_o     a_smp_n                 vssd vssd vddd vddd a_smp         sky130_fd_sc_hd__clkinv_8
xa_smp_bq    a_sample_late           vssd vssd vddd vddd a_smp_bq      sky130_fd_sc_hd__clkinv_2
xa_smp_bp    a_smp_bq                vssd vssd vddd vddd a_smp_bn      sky130_fd_sc_hd__clkinv_2
xa_smp_bo    a_smp_bn                vssd vssd vddd vddd a_smp_b       sky130_fd_sc_hd__clkinv_8

xa_smpe_q    a_early_b               vssd vssd vddd vddd a_smpe_q      sky130_fd_sc_hd__clkinv_2
xa_smpe_p    a_smpe_q                vssd vssd vddd vddd a_smpe_n      sky130_fd_sc_hd__clkinv_1
xa_smpe_o    a_smpe_n                vssd vssd vddd vddd a_smpe        sky130_fd_sc_hd__clkinv_8
xa_smpe_bp   a_early_b               vssd vssd vddd vddd a_smpe_bn     sky130_fd_sc_hd__clkinv_1
xa_smpe_bo   a_smpe_bn               vssd vssd vddd vddd a_smpe_b      sky130_fd_sc_hd__clkinv_8

xa_amp_p     a_amplify               vssd vssd vddd vddd a_amp_n       sky130_fd_sc_hd__clkinv_1
xa_amp_o     a_amp_n                 vssd vssd vddd vddd a_amp         sky130_fd_sc_hd__clkinv_8
xa_amp_bq    a_amplify               vssd vssd vddd vddd a_amp_bq      sky130_fd_sc_hd__clkinv_2
xa_amp_bp    a_amp_bq                vssd vssd vddd vddd a_amp_bn      sky130_fd_sc_hd__clkinv_2
xa_amp_bo    a_amp_bn                vssd vssd vddd vddd a_amp_b       sky130_fd_sc_hd__clkinv_8

* ------------------------------------------------------------------------------
* Stage B
* ------------------------------------------------------------------------------

* non-overlap latch
xb_sample    b_request b_amp_late    vssd vssd vddd vddd b_sample      sky130_fd_sc_hd__nor2_1
xb_amplify   b_request_b b_smp_late  vssd vssd vddd vddd b_amplify     sky130_fd_sc_hd__nor2_1

* sampling edge lead, smpe opens before smp
xb_lead1     b_sample                vssd vssd vddd vddd b_lead1       sky130_fd_sc_hd__clkdlybuf4s50_1
xb_lead2     b_lead1                 vssd vssd vddd vddd b_lead2       sky130_fd_sc_hd__clkdlybuf4s50_1
xb_lead3     b_lead2                 vssd vssd vddd vddd b_sample_late sky130_fd_sc_hd__clkdlybuf4s15_1
xb_early_b   b_sample b_sample_late  vssd vssd vddd vddd b_early_b     sky130_fd_sc_hd__nand2_1

* feedback delays
xb_smp_d1    b_smp                   vssd vssd vddd vddd b_smp_d1      sky130_fd_sc_hd__clkdlybuf4s50_1
xb_smp_d2    b_smp_d1                vssd vssd vddd vddd b_smp_d2      sky130_fd_sc_hd__clkdlybuf4s50_1
xb_smp_d3    b_smp_d2                vssd vssd vddd vddd b_smp_d3      sky130_fd_sc_hd__clkdlybuf4s50_1
xb_smp_d4    b_smp_d3                vssd vssd vddd vddd b_smp_late    sky130_fd_sc_hd__clkdlybuf4s50_1
xb_amp_d1    b_amp                   vssd vssd vddd vddd b_amp_d1      sky130_fd_sc_hd__clkdlybuf4s50_1
xb_amp_d2    b_amp_d1                vssd vssd vddd vddd b_amp_late    sky130_fd_sc_hd__clkdlybuf4s18_1

* output drivers, clock inverters for equal rise and fall
xb_smp_p     b_sample_late           vssd vssd vddd vddd b_smp_n       sky130_fd_sc_hd__clkinv_1
xb_smp_o     b_smp_n                 vssd vssd vddd vddd b_smp         sky130_fd_sc_hd__clkinv_8
xb_smp_bq    b_sample_late           vssd vssd vddd vddd b_smp_bq      sky130_fd_sc_hd__clkinv_2
xb_smp_bp    b_smp_bq                vssd vssd vddd vddd b_smp_bn      sky130_fd_sc_hd__clkinv_2
xb_smp_bo    b_smp_bn                vssd vssd vddd vddd b_smp_b       sky130_fd_sc_hd__clkinv_8

xb_smpe_q    b_early_b               vssd vssd vddd vddd b_smpe_q      sky130_fd_sc_hd__clkinv_2
xb_smpe_p    b_smpe_q                vssd vssd vddd vddd b_smpe_n      sky130_fd_sc_hd__clkinv_1
xb_smpe_o    b_smpe_n                vssd vssd vddd vddd b_smpe        sky130_fd_sc_hd__clkinv_8
xb_smpe_bp   b_early_b               vssd vssd vddd vddd b_smpe_bn     sky130_fd_sc_hd__clkinv_1
xb_smpe_bo   b_smpe_bn               vssd vssd vddd vddd b_smpe_b      sky130_fd_sc_hd__clkinv_8

xb_amp_p     b_amplify               vssd vssd vddd vddd b_amp_n       sky130_fd_sc_hd__clkinv_1
xb_amp_o     b_amp_n                 vssd vssd vddd vddd b_amp         sky130_fd_sc_hd__clkinv_8
xb_amp_bq    b_amplify               vssd vssd vddd vddd b_amp_bq      sky130_fd_sc_hd__clkinv_2
xb_amp_bp    b_amp_bq                vssd vssd vddd vddd b_amp_bn      sky130_fd_sc_hd__clkinv_2
xb_amp_bo    b_amp_bn                vssd vssd vddd vddd b_amp_b       sky130_fd_sc_hd__clkinv_8

* ------------------------------------------------------------------------------
* Free-running cmfb phases
* ------------------------------------------------------------------------------

* non-overlap latch, ph1 while clk is high
xph1_latch   clk_b ph2_late          vssd vssd vddd vddd phase1        sky130_fd_sc_hd__nor2_1
xph2_latch   clk ph1_late            vssd vssd vddd vddd phase2        sky130_fd_sc_hd__nor2_1

* feedback delays
xph1_d1      ph1                     vssd vssd vddd vddd ph1_d1        sky130_fd_sc_hd__clkdlybuf4s50_1
xph1_d2      ph1_d1                  vssd vssd vddd vddd ph1_d2        sky130_fd_sc_hd__clkdlybuf4s50_1
xph1_d3      ph1_d2                  vssd vssd vddd vddd ph1_d3        sky130_fd_sc_hd__clkdlybuf4s50_1
xph1_d4      ph1_d3                  vssd vssd vddd vddd ph1_late      sky130_fd_sc_hd__clkdlybuf4s50_1
xph2_d1      ph2                     vssd vssd vddd vddd ph2_d1        sky130_fd_sc_hd__clkdlybuf4s50_1
xph2_d2      ph2_d1                  vssd vssd vddd vddd ph2_d2        sky130_fd_sc_hd__clkdlybuf4s50_1
xph2_d3      ph2_d2                  vssd vssd vddd vddd ph2_d3        sky130_fd_sc_hd__clkdlybuf4s50_1
xph2_d4      ph2_d3                  vssd vssd vddd vddd ph2_late      sky130_fd_sc_hd__clkdlybuf4s50_1

* output drivers, clock inverters for equal rise and fall
xph1_p       phase1                  vssd vssd vddd vddd ph1_n         sky130_fd_sc_hd__clkinv_1
xph1_o       ph1_n                   vssd vssd vddd vddd ph1           sky130_fd_sc_hd__clkinv_8
xph1_bq      phase1                  vssd vssd vddd vddd ph1_bq        sky130_fd_sc_hd__clkinv_2
xph1_bp      ph1_bq                  vssd vssd vddd vddd ph1_bn        sky130_fd_sc_hd__clkinv_2
xph1_bo      ph1_bn                  vssd vssd vddd vddd ph1_b         sky130_fd_sc_hd__clkinv_8

xph2_p       phase2                  vssd vssd vddd vddd ph2_n         sky130_fd_sc_hd__clkinv_1
xph2_o       ph2_n                   vssd vssd vddd vddd ph2           sky130_fd_sc_hd__clkinv_8
xph2_bq      phase2                  vssd vssd vddd vddd ph2_bq        sky130_fd_sc_hd__clkinv_2
xph2_bp      ph2_bq                  vssd vssd vddd vddd ph2_bn        sky130_fd_sc_hd__clkinv_2
xph2_bo      ph2_bn                  vssd vssd vddd vddd ph2_b         sky130_fd_sc_hd__clkinv_8

.ends clkgen
