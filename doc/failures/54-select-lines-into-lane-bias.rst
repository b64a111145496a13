Select lines coupled the supply into the lane bias
=================================================

On two drawn lanes at the VCTRL of the word's stage delay, with 185 MHz data and the specification's square wave
on every supply, the full-code delay moved by up to 11.6 ps at typical against the 6 ps limit (held-bias runs of
the extracted vernier, word 80, before the change below). The edges of a half period sat several picoseconds high
or low together, in one direction for every edge.

Cause: the vernier drew VBNF on metal 2 along the whole row, next to the SB track of every stage, 1.5 fF to each
of the fifteen SB lines and 3.8 fF to the S lines in all. VBNF is decoupled to VSS behind the 13.3 kOhm lane
filter. A code-0 lane holds every SB line at VDD and a code-15 lane holds them at VSS, so a supply edge reached
VBNF in one lane and not in the other, and the two lanes' currents parted for the half period. VBPF ran beside
the T tracks in the same way, with less coupling.

Fix: a VSS line runs between VBNF and SB and a VDD line between T and VBPF, each tied to its rail at both ends of
the row. VBNF now couples 3.7 fF to SB and 1.6 fF to S, and VBPF 3.3 fF to S and 1.4 fF to SB, all through
metal-1 crossings, so the code sets about 1.3 fF on VBNF and 2.1 fF on VBPF. The row grew by 1.2 um (7,516 um2)
and carries 961 fF of extracted wiring. The same runs then read 6.56 ps at typical, 12.40 ps at slow_cold and
6.39 ps at fast_hot, and the rest of that shift comes from the lane's own response to a supply edge (failure
note "Supply edge at the lane's exit").
