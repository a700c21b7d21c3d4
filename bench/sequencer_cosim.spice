* sequencer: Icarus RTL in d_cosim between kit-cell pin buffers
* Needs the kit cells (sky130_fd_sc_hd__buf_1, buf_2) and the parameter vddd
* from the including deck, and build/sequencer.vvp from the build.

.subckt sequencer clk rst_n start test_en pdn cmp ref_sel strobe det_clear done pass vddd vssd

* Input receivers
* A kit buffer on every pin gives the driving block its real load.
xrx_clk clk vssd vssd vddd vddd clk_rx sky130_fd_sc_hd__buf_1
xrx_rst_n rst_n vssd vssd vddd vddd rst_n_rx sky130_fd_sc_hd__buf_1
xrx_start start vssd vssd vddd vddd start_rx sky130_fd_sc_hd__buf_1
xrx_test_en test_en vssd vssd vddd vddd test_en_rx sky130_fd_sc_hd__buf_1
xrx_pdn pdn vssd vssd vddd vddd pdn_rx sky130_fd_sc_hd__buf_1
xrx_cmp cmp vssd vssd vddd vddd cmp_rx sky130_fd_sc_hd__buf_1

* Into the logic
* in_low equals in_high so that an edge never passes through the unknown
* state, which Verilog would count as a second clock edge.
ain [%vd(clk_rx vssd) %vd(rst_n_rx vssd) %vd(start_rx vssd) %vd(test_en_rx vssd)
+ %vd(pdn_rx vssd) %vd(cmp_rx vssd)]
+ [d_clk d_rst_n d_start d_test_en d_pdn d_cmp] sequencer_in
.model sequencer_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=50p fall_delay=50p

* RTL
* Bits follow the module's input and output declarations in order. The delay
* stands for the clock-to-output time of the flip-flops.
acore [d_clk d_rst_n d_start d_test_en d_pdn d_cmp]
+ [d_ref_sel d_strobe d_det_clear d_done d_pass] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+ delay=300p

* Out of the logic
aout [d_ref_sel d_strobe d_det_clear d_done d_pass]
+ [ref_sel_tx strobe_tx det_clear_tx done_tx pass_tx] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=100p t_fall=100p

* Output drivers
* Kit buffers on vddd, so the blocks downstream see CMOS edges at the
* corner's supply.
xtx_ref_sel ref_sel_tx vssd vssd vddd vddd ref_sel sky130_fd_sc_hd__buf_2
xtx_strobe strobe_tx vssd vssd vddd vddd strobe sky130_fd_sc_hd__buf_2
xtx_det_clear det_clear_tx vssd vssd vddd vddd det_clear sky130_fd_sc_hd__buf_2
xtx_done done_tx vssd vssd vddd vddd done sky130_fd_sc_hd__buf_2
xtx_pass pass_tx vssd vssd vddd vddd pass sky130_fd_sc_hd__buf_2

.ends sequencer
