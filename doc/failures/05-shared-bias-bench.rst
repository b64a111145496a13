Vernier bench on the unfiltered bias misread the tracking
==========================================================

The first vernier block bench tied both lanes' starve gates straight to VBN and VBP and gave step-to-t_D ratios of
15.1, 17.5 and 14.1 permille at typical, slow_cold and fast_hot.

Cause: 120 starve gates switching on the DLL's own bias nodes kicked them and moved the VCDL, which the real lane
avoids through its bias filter.

Fix: the bench now drives the lanes through the lane level (decoder and bias filter). The ratios became 17.85, 18.34
and 17.07 permille.
