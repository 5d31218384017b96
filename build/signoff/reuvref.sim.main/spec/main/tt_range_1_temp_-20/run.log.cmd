cd /work/main/build/signoff/reuvref.sim.main/spec/main/tt_range_1_temp_-20 && stdbuf -oL ngspice -b /work/main/build/signoff/reuvref.sim.main/spec/main/tt_range_1_temp_-20/run.sp
