cd /work/main/build/signoff/reuvref.sim.main/spec/main/tt_range_1 && stdbuf -oL ngspice -b /work/main/build/signoff/reuvref.sim.main/spec/main/tt_range_1/run.sp
