cd /work/main/build/signoff/dac.sim.probe/spec/probe/tt_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/dac.sim.probe/spec/probe/tt_sample_2/run.sp
