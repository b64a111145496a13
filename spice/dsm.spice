* ============================================================================
* dsm.spice: modulator RTL co-simulated through kit buffers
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

* ---------------------------------------------------------------- RTL
* The sign-off command fills in $ROOT when it inlines this file. Run make rtl first.
artl [clk_d rstn_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d] [sel_d] dsm_rtl
.model dsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm.vvp"] delay=1p

* ---------------------------------------------------------------- clock to output
* The 1.0 ns is the flop's clock-to-output plus routing, held by the flow at the
* slow corner, and is applied at every corner so the select window is not overstated.
aclk_to_q sel_d sel_q dsm_clk_to_q
.model dsm_clk_to_q d_buffer rise_delay=1.0n fall_delay=1.0n

* ---------------------------------------------------------------- digital to analog
abridge_out [sel_q] [sel_raw] dsm_dac
.model dsm_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbuf_sel sel_raw VSS VSS VDD VDD SEL sky130_fd_sc_hd__buf_2

.ends dsm_cosim
