* ============================================================================
* dll.spice: delta-sigma DLL that holds the stage delay
* ============================================================================

.subckt dll REF EN WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 VBN VBP VDD VSS

* ---------------------------------------------------------------- line and selector
Xvcdl REF VCTRL REFB P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P10B VBN VBP VDD VSS vcdl
Xmux  P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 REFB SEL FB RREF VDD VSS tapmux

* ---------------------------------------------------------------- detector and pump
Xpfd RREF FB EN P9 P8 P7 P6 P5 P4 P3 P2 P1 UP UPB DN DNB PRESET RSTN VDD VSS pfd
Xcp  UP UPB DN DNB PRESET VCTRL VDD VSS cp

* ---------------------------------------------------------------- modulator, clocked by tap 10
Xdsm P10B RSTN WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 SEL VDD VSS dsm_cosim

* ---------------------------------------------------------------- estimated wire loads
* Every tap runs about 40 um past the selector to the sampler; all get the same load.
Cw_p1    P1    VSS 4f
Cw_p2    P2    VSS 4f
Cw_p3    P3    VSS 4f
Cw_p4    P4    VSS 4f
Cw_p5    P5    VSS 4f
Cw_p6    P6    VSS 4f
Cw_p7    P7    VSS 4f
Cw_p8    P8    VSS 4f
Cw_p9    P9    VSS 4f
Cw_p10   P10   VSS 4f
Cw_p11   P11   VSS 4f
Cw_p12   P12   VSS 4f
Cw_refb  REFB  VSS 4f
Cw_fb    FB    VSS 5f
Cw_rref  RREF  VSS 5f
Cw_sel   SEL   VSS 8f
Cw_p10b  P10B  VSS 8f
Cw_vctl  VCTRL VSS 10f

.ends dll
