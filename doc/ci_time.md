# CI time

CI must finish within 45 minutes on 8 cores and aims at 30. The last full clean-clone run that
ended, of commit 2ae97eb, took 130 minutes on 8 cores (748 CPU minutes). The cuts since then
change no row, limit, sample count, corner or fault:

| Bench | Change | CPU minutes a run at tt, before and after |
|---|---|---|
| fine_taps | static rows moved to the ladder-only bench `fine_static`, transient through both bus moves | about 28 and about 5 |
| power | average over the first 64 clocks of the count, KLU, trtol 7 | 41.4 and 4.6 |
| model | Verilator build, shorter block-deck holds, gmin steps of 3 | 4.6 and 2.2 |
| channel | trtol 7 beside the XSPICE bridges, gmin steps of 3 | 32.8 and 26.1 |
| ramp_offset | gmin steps of 3 at once, KLU | 0.93 and 0.40 a sample |
| coarse_mismatch | the same | 0.71 and 0.27 a sample |
| line_noise | gmin steps of 3 at once, no extra operating point | 3.4 and 3.1 |
| comparator_offset | stops once the comparator trips | 0.064 and 0.041 a sample |
| flow | 250 um die, two threads at normal priority | 13.9 and 16.3 (`make flow`, one thread) |

Each figure is one `signoff sim` run at tt on a shared machine, so they are ratios more than
absolute times.

## Clean-clone run of 0b081df

`bash .ci/run` on a clean clone of 0b081df, 8 cores, CI=true, empty HOME, with nothing else
running: 71.4 minutes wall, 528 CPU minutes (`time`), exit 0, SIGNOFF OPEN. The converter's
spec check took 3914 s and its planted faults 334 s. Since this commit, the tests and the drawn
cells' sign-offs run beside the converter's sign-off. Minutes by bench, from the run folders
(`python3 scripts/run_minutes.py build/signoff/mrss_adc/spec`, a run's span from its command file
to its last file, so each figure holds the slowing by the other runs beside it):

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| model | 85 | 199.9 | 3.3 |
| channel | 5 | 168.5 | 35.2 |
| ramp_offset | 80 | 50.2 | 1.2 |
| line_noise | 5 | 34.6 | 9.3 |
| fine_taps | 5 | 28.3 | 6.0 |
| flow | 1 | 11.8 | 11.8 |
| power | 1 | 7.7 | 7.7 |
| buffer_step | 6 | 4.8 | 0.8 |
| fine_static | 5 | 4.7 | 1.8 |
| cal_levels | 5 | 2.5 | 0.6 |
| comparator_offset | 80 | 2.3 | 0.0 |
| logic | 1 | 1.5 | 1.5 |
| startup | 5 | 1.5 | 0.3 |
| buffer_loop | 5 | 1.3 | 0.3 |
| sampling | 5 | 1.0 | 0.2 |
| all | 294 | 521 | |

Cuts in this commit, none of which changes a row, limit, sample count, corner or fault: one
ngspice thread in every deck (eleven benches ran two OpenMP threads), the coarse taps read at the
first point of `ramp_offset` in place of the 80 runs of `coarse_mismatch`, which solved the same
operating point, and one noise line for each buffer cell in the model's noise deck. The model
(about 2.4 minutes a sample beside the other runs, 1.9 alone) and the channel (35 minutes a
corner beside the other runs, 23 alone) are still two thirds of the run. Every deck that holds
the buffers spends most of its time in gmin stepping, since plain Newton does not converge on
them even from nodesets on the lines, buffer outputs and bias nodes.

## Clean-clone run of 5045c85

`bash .ci/run` on a clean clone of 5045c85, 8 cores, CI=true, empty HOME, with nothing else
running: 49.7 minutes wall, 366 CPU minutes (`/usr/bin/time`), exit 0, SIGNOFF OPEN. The
converter's spec check took 2672 s and its planted faults 286 s. Its benches are those of
0b081df but `buffer_loop`, now a command bench that breaks each loop at the feedback gate
(1.0 minutes over its five runs, against 1.3). Every large bench took about 30 % less time than
in the run of 0b081df, also on 8 cores, while every other row gave the same figures, so the
difference is one of machine speed. Minutes by
bench (`python3 scripts/run_minutes.py build/signoff/mrss_adc/spec`):

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| model | 85 | 145.0 | 2.4 |
| channel | 5 | 110.8 | 24.0 |
| ramp_offset | 80 | 36.6 | 0.8 |
| fine_taps | 5 | 20.2 | 4.3 |
| line_noise | 5 | 18.8 | 5.0 |
| flow | 1 | 7.3 | 7.3 |
| power | 1 | 5.1 | 5.1 |
| fine_static | 5 | 2.9 | 1.0 |
| buffer_step | 6 | 2.2 | 0.4 |
| comparator_offset | 80 | 1.8 | 0.0 |
| cal_levels | 5 | 1.1 | 0.3 |
| buffer_loop | 5 | 1.0 | 0.2 |
| logic | 1 | 0.9 | 0.9 |
| sampling | 5 | 0.8 | 0.2 |
| startup | 5 | 0.7 | 0.2 |
| all | 294 | 355 | |

## Clean-clone run of 9b07875

`time bash .ci/run` in a fresh clone of 9b07875 beside the shared lock, 8 cores, nothing else
running: 52.5 minutes wall, 392 CPU minutes, exit 0, SIGNOFF OPEN. The converter's spec check
took 2877 s and its planted faults 251 s. The benches and every figure are those of the run of
5045c85; `buffer_loop` only runs its deck through the project's shared ngspice call. The run of
5045c85 kept eight runs going from the start of the spec check to its end, so the check is
bound by its CPU minutes: at 383 CPU minutes of benches on 8 cores it cannot end in under 48
minutes, and the faults add 4 more. Minutes by bench
(`python3 scripts/run_minutes.py build/signoff/mrss_adc/spec`):

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| model | 85 | 155.6 | 2.5 |
| channel | 5 | 118.3 | 25.3 |
| ramp_offset | 80 | 38.6 | 0.8 |
| fine_taps | 5 | 23.4 | 5.0 |
| line_noise | 5 | 22.2 | 6.2 |
| flow | 1 | 7.6 | 7.6 |
| power | 1 | 5.3 | 5.3 |
| fine_static | 5 | 3.6 | 1.1 |
| buffer_step | 6 | 1.9 | 0.4 |
| comparator_offset | 80 | 1.7 | 0.0 |
| cal_levels | 5 | 1.2 | 0.3 |
| logic | 1 | 1.1 | 1.1 |
| sampling | 5 | 0.8 | 0.2 |
| startup | 5 | 0.7 | 0.2 |
| buffer_loop | 5 | 0.7 | 0.2 |
| all | 294 | 383 | |
