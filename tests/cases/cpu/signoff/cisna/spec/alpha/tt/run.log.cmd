cd /project/build/signoff/cisna/spec/alpha/tt && stdbuf -oL ngspice -b /project/build/signoff/cisna/spec/alpha/tt/run.sp
