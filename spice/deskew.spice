* ============================================================================
* deskew.spice: receive-lane deskew delay, DLL and one lane
* ============================================================================

.subckt deskew VDD VSS REF EN WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0
+ CODE3 CODE2 CODE1 CODE0 DIN DOUT VBN VBP

Xdll  REF EN WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 VBN VBP VDD VSS dll
Xlane DIN DOUT CODE3 CODE2 CODE1 CODE0 VBN VBP VDD VSS lane

* ---------------------------------------------------------------- estimated wire loads
* The bias outputs leave the macro towards the other three lanes.
Cw_vbn VBN VSS 40f
Cw_vbp VBP VSS 40f
Cw_ref REF VSS 10f

.ends deskew
