cd /work/main/build/signoff/bitsill.sim.bias_start/spec/bias_start/fast && stdbuf -oL ngspice -b /work/main/build/signoff/bitsill.sim.bias_start/spec/bias_start/fast/run.sp
