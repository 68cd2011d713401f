cd /work/main/build/signoff/bitsill.sim.ota_gain/spec/ota_gain/tt && stdbuf -oL ngspice -b /work/main/build/signoff/bitsill.sim.ota_gain/spec/ota_gain/tt/run.sp
