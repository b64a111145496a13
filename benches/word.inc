* ============================================================================
* word.inc: modulator word for a 10 ps step at typical
* ============================================================================
* Normally written by benches/trim.py (signoff sim signoff/deskew.toml trim
* --corner typical). This value comes from the trim's first lock run of the
* schematic at typical, word 128: 10.68 ps rising, 10.73 ps falling, mean of
* 500 to 600 ns. The search predicted 299 and held it at 192, the top of the
* allowed range, and its confirming run at 192 was stopped unfinished. The
* lock bench at typical checks this word: 9.90 ps (rising 9.94, falling 9.90)
* in signoff run signoff/deskew.toml, 600 to 700 ns.
.param word  = 192
.param word7 = 1
.param word6 = 1
.param word5 = 0
.param word4 = 0
.param word3 = 0
.param word2 = 0
.param word1 = 0
.param word0 = 0
