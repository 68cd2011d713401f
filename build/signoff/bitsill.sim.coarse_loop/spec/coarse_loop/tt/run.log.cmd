cd /work/main/build/signoff/bitsill.sim.coarse_loop/spec/coarse_loop/tt && stdbuf -oL ngspice -b /work/main/build/signoff/bitsill.sim.coarse_loop/spec/coarse_loop/tt/run.sp
