cd /project/build/signoff/cisna/spec/alpha/ss_hot && stdbuf -oL ngspice -b /project/build/signoff/cisna/spec/alpha/ss_hot/run.sp
