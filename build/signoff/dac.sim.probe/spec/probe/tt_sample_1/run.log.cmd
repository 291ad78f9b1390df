cd /work/main/build/signoff/dac.sim.probe/spec/probe/tt_sample_1 && stdbuf -oL ngspice -b /work/main/build/signoff/dac.sim.probe/spec/probe/tt_sample_1/run.sp
