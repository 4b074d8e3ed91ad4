cd /project/build/signoff/cisna/spec/beta/tt && stdbuf -oL ngspice -b /project/build/signoff/cisna/spec/beta/tt/run.sp
