* ============================================================================
* word.inc: modulator word for a 10 ps step at typical
* ============================================================================
* Written by `make trim` (benches/trim.py) once the whole circuit's lock run is
* trimmed. This value is not from a trim run. It was set from the vernier_step
* bench on the drawn lanes at the three corners and at typical and slow devices
* cold at 1.98 V and slow devices hot at 1.62 V (benches/drawn.toml, runs before
* the output stages were made low-threshold). Word 80 read 9.74 to 10.66 ps
* there and word 128 read 9.59 to 10.56 ps, and word 144 brought slow_cold and
* slow devices hot down to 9.55 and 9.58 ps. Word 128 keeps the low corners
* clear of 9.5 ps with the most margin it leaves at the high ones.
.param word  = 128
.param word7 = 1
.param word6 = 0
.param word5 = 0
.param word4 = 0
.param word3 = 0
.param word2 = 0
.param word1 = 0
.param word0 = 0
