# Test inputs

The `.log` files are ngspice 45 logs that the servo and run-log tests read. `op_clean.log` and
`op_fallback.log` were written by `signoff sim` runs of small decks at tt. `op_spice3_fallback.log`
and `op_no_solution.log` were written by `ngspice -b` on small decks whose operating point was made
to fail on purpose. `op_fallback.sp` is the deck that one test runs again with the installed ngspice,
a current source into a capacitor that has no DC solution.

`cpu/signoff/` is a small sign-off output folder for the processor time table, written by hand in
the layout that signoff 1.6c gives: run folders with `run.log`, `post.log` and `command.log` and the
`.cmd` file beside each, a fault's nested sign-off run, and a command's own deck folder. Each deck
log ends with the lines that the benches print, `cpu: ngspice status` and ngspice's
`/proc/PID/stat`, with chosen user and system ticks.

`model/` holds real sweeps of the model's point deck, half a only, for the fit's quality
bounds. `tt_linearity` (input device and output stage) and `ss_cold_low_rc_gain` (input device)
were written by `make model-fit` at those corners, core extracted, with `device_op.txt` whole.

`im3_split/` holds `signoff sim` summaries for the IM3 split table, written by hand in the form that
signoff 1.6c prints: the model's split at two corners (`split.txt`), the two-tone bench at the same
corners (`two_tone.txt`), and three follower variants (`x1.txt`, `x1.5.txt`, `x2.txt`) with chosen
figures, so that one variant misses the 1 dB aim and two meet it at different currents.
