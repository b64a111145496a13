// Copied from the model bench's run folder at slow_cold, clean-clone CI run of commit db5d033 (schematic netlists).
// deskew_params.svh: model parameters at one corner
// Written by benches/model.py from the block benches of this run.
vdd = 1.6200;
line.control[0] = 0.655000; line.rate[0] = 7.942307081e-04;
line.control[1] = 0.732500; line.rate[1] = 1.174547095e-03;
line.control[2] = 0.810000; line.rate[2] = 1.539923281e-03;
line.control[3] = 0.887500; line.rate[3] = 1.872624108e-03;
line.control[4] = 0.965000; line.rate[4] = 2.125886495e-03;
line.control[5] = 1.042500; line.rate[5] = 2.343319781e-03;
line.control[6] = 1.120000; line.rate[6] = 2.521069841e-03;
line.points = 7;
selector.tap9_rise = 321.700;
selector.tap9_fall = 320.530;
selector.tap10_rise = 325.080;
selector.tap10_fall = 303.340;
selector.ref_rise = 324.670;
selector.ref_fall = 308.140;
detector.reset_delay = 626.670;
detector.offset = -4.190;
pump.level[0] = 0.5000; pump.source[0] = 1.757790e-06; pump.sink[0] = 1.755400e-06; pump.idle[0] = 1.951510e-05; pump.switching[0] = 1.810245e-16;
pump.level[1] = 0.6550; pump.source[1] = 8.836040e-06; pump.sink[1] = 1.506020e-05; pump.idle[1] = 1.707300e-09; pump.switching[1] = -2.422045e-15;
pump.level[2] = 0.8100; pump.source[2] = 3.407090e-05; pump.sink[2] = 3.388880e-05; pump.idle[2] = 5.954110e-08; pump.switching[2] = -3.544931e-16;
pump.level[3] = 0.9650; pump.source[3] = 5.431720e-05; pump.sink[3] = 5.368870e-05; pump.idle[3] = 4.143620e-09; pump.switching[3] = -4.841361e-16;
pump.level[4] = 1.1200; pump.source[4] = 7.416290e-05; pump.sink[4] = 7.392930e-05; pump.idle[4] = 1.435450e-09; pump.switching[4] = -8.801822e-16;
pump.levels = 5;
pump.c1 = 2.938500e-12;
pump.c2 = 5.195220e-13;
pump.r = 6.222670e+03;
filter.tau = 15474.515;
lane.t0 = 174.7513;
lane.gain_rise = 0.02727283;
lane.gain_fall = 0.02759616;
lane.latency = 8.880277;
