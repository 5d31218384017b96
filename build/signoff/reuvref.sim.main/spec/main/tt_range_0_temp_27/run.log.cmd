cd /work/main/build/signoff/reuvref.sim.main/spec/main/tt_range_0_temp_27 && stdbuf -oL ngspice -b /work/main/build/signoff/reuvref.sim.main/spec/main/tt_range_0_temp_27/run.sp
