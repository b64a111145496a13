* ============================================================================
* word.inc: modulator word for a 10 ps step at typical
* ============================================================================
* Written by benches/trim.py (the trim bench); do not edit by hand.
* Run: none yet, first-cut value before the trim search.
.param word  = 128
.param word7 = 1
.param word6 = 0
.param word5 = 0
.param word4 = 0
.param word3 = 0
.param word2 = 0
.param word1 = 0
.param word0 = 0
