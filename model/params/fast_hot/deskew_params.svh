// Copied from the model bench's run folder at fast_hot, clean-clone CI run of commit db5d033 (schematic netlists).
// deskew_params.svh: model parameters at one corner
// Written by benches/model.py from the block benches of this run.
vdd = 1.9800;
line.control[0] = 0.500000; line.rate[0] = 6.693798865e-04;
line.control[1] = 0.622500; line.rate[1] = 1.122939406e-03;
line.control[2] = 0.745000; line.rate[2] = 1.785794009e-03;
line.control[3] = 0.867500; line.rate[3] = 2.389743222e-03;
line.control[4] = 0.990000; line.rate[4] = 2.944077253e-03;
line.control[5] = 1.112500; line.rate[5] = 3.393051031e-03;
line.control[6] = 1.235000; line.rate[6] = 3.726754370e-03;
line.control[7] = 1.357500; line.rate[7] = 3.952491057e-03;
line.control[8] = 1.480000; line.rate[8] = 4.116751060e-03;
line.points = 9;
selector.tap9_rise = 154.480;
selector.tap9_fall = 158.480;
selector.tap10_rise = 155.810;
selector.tap10_fall = 146.170;
selector.ref_rise = 155.590;
selector.ref_fall = 149.710;
detector.reset_delay = 293.090;
detector.offset = 5.270;
pump.level[0] = 0.5000; pump.source[0] = 2.069780e-05; pump.sink[0] = 2.098680e-05; pump.idle[0] = 3.123930e-05; pump.switching[0] = 8.935500e-16;
pump.level[1] = 0.7450; pump.source[1] = 5.850840e-05; pump.sink[1] = 5.945600e-05; pump.idle[1] = 9.153250e-08; pump.switching[1] = 9.149950e-17;
pump.level[2] = 0.9900; pump.source[2] = 1.018550e-04; pump.sink[2] = 1.023020e-04; pump.idle[2] = 3.356750e-08; pump.switching[2] = 1.403680e-17;
pump.level[3] = 1.2350; pump.source[3] = 1.453400e-04; pump.sink[3] = 1.467820e-04; pump.idle[3] = 1.676410e-08; pump.switching[3] = -4.259050e-17;
pump.level[4] = 1.4800; pump.source[4] = 1.834840e-04; pump.sink[4] = 1.917510e-04; pump.idle[4] = 8.693840e-09; pump.switching[4] = -4.295469e-15;
pump.levels = 5;
pump.c1 = 2.304280e-12;
pump.c2 = 5.193900e-13;
pump.r = 4.080950e+03;
filter.tau = 13539.475;
lane.t0 = -2.9927;
lane.gain_rise = 0.01891715;
lane.gain_fall = 0.01889350;
lane.latency = 8.685205;
