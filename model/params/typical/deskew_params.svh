// Copied from the model bench's run folder at typical, clean-clone CI run of commit db5d033 (schematic netlists).
// deskew_params.svh: model parameters at one corner
// Written by benches/model.py from the block benches of this run.
vdd = 1.8000;
line.control[0] = 0.600000; line.rate[0] = 7.988560382e-04;
line.control[1] = 0.700000; line.rate[1] = 1.312625356e-03;
line.control[2] = 0.800000; line.rate[2] = 1.845624578e-03;
line.control[3] = 0.900000; line.rate[3] = 2.294788535e-03;
line.control[4] = 1.000000; line.rate[4] = 2.697271710e-03;
line.control[5] = 1.100000; line.rate[5] = 3.023477301e-03;
line.control[6] = 1.200000; line.rate[6] = 3.273408142e-03;
line.control[7] = 1.300000; line.rate[7] = 3.465808070e-03;
line.points = 8;
selector.tap9_rise = 204.890;
selector.tap9_fall = 209.310;
selector.tap10_rise = 207.400;
selector.tap10_fall = 196.850;
selector.ref_rise = 207.290;
selector.ref_fall = 199.960;
detector.reset_delay = 399.640;
detector.offset = -0.990;
pump.level[0] = 0.5000; pump.source[0] = 9.386500e-06; pump.sink[0] = 9.389120e-06; pump.idle[0] = 2.486810e-05; pump.switching[0] = 2.996790e-16;
pump.level[1] = 0.7000; pump.source[1] = 3.406980e-05; pump.sink[1] = 3.493240e-05; pump.idle[1] = 7.027590e-08; pump.switching[1] = -8.719465e-16;
pump.level[2] = 0.9000; pump.source[2] = 6.479100e-05; pump.sink[2] = 6.387310e-05; pump.idle[2] = 1.097610e-08; pump.switching[2] = -5.753815e-16;
pump.level[3] = 1.1000; pump.source[3] = 9.529640e-05; pump.sink[3] = 9.422670e-05; pump.idle[3] = 2.286260e-09; pump.switching[3] = -9.045083e-16;
pump.level[4] = 1.3000; pump.source[4] = 1.248730e-04; pump.sink[4] = 1.252720e-04; pump.idle[4] = 1.076300e-09; pump.switching[4] = -2.142171e-15;
pump.levels = 5;
pump.c1 = 2.613010e-12;
pump.c2 = 5.633110e-13;
pump.r = 4.772550e+03;
filter.tau = 14878.005;
lane.t0 = 97.9313;
lane.gain_rise = 0.02316384;
lane.gain_fall = 0.02342712;
lane.latency = 8.769059;
