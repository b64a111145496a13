* ============================================================================
* dsm.spice: modulator RTL and its kit select flip-flop
* ============================================================================

.subckt dsm_cosim CLK RSTN WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 SEL VDD VSS

* ---------------------------------------------------------------- input buffers
xbuf_clk   CLK    VSS VSS VDD VDD clk_buf    sky130_fd_sc_hd__buf_1
xbuf_rstn  RSTN   VSS VSS VDD VDD rstn_buf   sky130_fd_sc_hd__buf_1
xbuf_word0 WORD0  VSS VSS VDD VDD word0_buf  sky130_fd_sc_hd__buf_1
xbuf_word1 WORD1  VSS VSS VDD VDD word1_buf  sky130_fd_sc_hd__buf_1
xbuf_word2 WORD2  VSS VSS VDD VDD word2_buf  sky130_fd_sc_hd__buf_1
xbuf_word3 WORD3  VSS VSS VDD VDD word3_buf  sky130_fd_sc_hd__buf_1
xbuf_word4 WORD4  VSS VSS VDD VDD word4_buf  sky130_fd_sc_hd__buf_1
xbuf_word5 WORD5  VSS VSS VDD VDD word5_buf  sky130_fd_sc_hd__buf_1
xbuf_word6 WORD6  VSS VSS VDD VDD word6_buf  sky130_fd_sc_hd__buf_1
xbuf_word7 WORD7  VSS VSS VDD VDD word7_buf  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- analog to digital
* The vector follows the port order of module dsm, with word MSB first.
abridge_in [clk_buf rstn_buf word7_buf word6_buf word5_buf word4_buf word3_buf word2_buf word1_buf word0_buf]
+          [clk_d   rstn_d   word7_d   word6_d   word5_d   word4_d   word3_d   word2_d   word1_d   word0_d]
+          dsm_adc
.model dsm_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------- next-state logic
* The sign-off command fills in $ROOT when it inlines this file. Run make rtl first.
artl [clk_d rstn_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d] [next_d] dsm_rtl
.model dsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm.vvp"] delay=1p

* ---------------------------------------------------------------- digital to analog
* XSPICE would otherwise default to 1 ns; the kit buffer behind sets the real edge.
abridge_out [next_d] [next_raw] dsm_dac
.model dsm_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

xbuf_next1 next_raw  VSS VSS VDD VDD next_mid sky130_fd_sc_hd__buf_1
xbuf_next2 next_mid  VSS VSS VDD VDD next_buf sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- select register
* The RTL's own registers switch with no clock-to-output delay, so two buffers
* stand in for it and keep D still through the flop's hold time.
xsel clk_buf next_buf VSS VSS VDD VDD SEL sky130_fd_sc_hd__dfxtp_2

.ends dsm_cosim
