cd /project/build/signoff/cisna/faults/swapped/run/spec/beta/tt && stdbuf -oL ngspice -b /project/build/signoff/cisna/faults/swapped/run/spec/beta/tt/run.sp
