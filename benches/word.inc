* ============================================================================
* word.inc: modulator word for a 10 ps step at typical
* ============================================================================
* Written by `make trim` (benches/trim.py) once the whole circuit's lock run is
* trimmed. This value is not from a trim run. The lock bench at typical on the
* schematic lanes read a step of 10.41 ps at word 64 and 10.36 ps at word 80,
* and the extracted vernier_step read 9.98 ps at slow_cold at word 64 (its
* locked stage delay). Word 80 keeps the schematic lanes clear of 10.5 ps at
* slow_cold, which read 0.03 ps above typical before, and leaves the extracted
* step about 9.9 ps there. A trim to 10.0 ps on the schematic lanes would set a
* word near 160 and bring the extracted step down to about 9.6 ps.
.param word  = 80
.param word7 = 0
.param word6 = 1
.param word5 = 0
.param word4 = 1
.param word3 = 0
.param word2 = 0
.param word1 = 0
.param word0 = 0
