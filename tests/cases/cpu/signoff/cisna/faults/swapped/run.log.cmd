cd /tmp/copy && /opt/signoff/bin/signoff run signoff/cisna.toml --only =spec --out /project/build/signoff/cisna/faults/swapped/run -j 2 --seed 1 --items=
