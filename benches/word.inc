* ============================================================================
* word.inc: modulator word for a 10 ps step at typical
* ============================================================================
* Written by `make trim` (benches/trim.py) once the whole circuit's lock run is
* trimmed. This value is not from a trim run. It is scaled from vernier_block
* at typical on the schematic, which read a step of 9.77 ps (worse edge) at
* t_D = 527.5 ps. A 10 ps step needs t_D = 540 ps, so N_eff = 5 ns / t_D = 9.26
* and the nearest word on the grid of 16 is 64 (t_D = 540.5 ps, 10.01 ps). The
* step reads 2.5% lower at slow_cold and 1.5% lower at fast_hot on that bench.
.param word  = 64
.param word7 = 0
.param word6 = 1
.param word5 = 0
.param word4 = 0
.param word3 = 0
.param word2 = 0
.param word1 = 0
.param word0 = 0
