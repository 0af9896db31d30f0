# Runs made outside CI

Longer runs that CI does not repeat are make targets or trials, kept here with the run that made them. Every figure is from the schematic netlists except those of the first section, which come from the drawn core's extracted netlist.

## The drawn core

`layout/core.py` draws the core from `spice/core.sp`: the head (clock, stop and reset buffers, the chain latch into cell 0, the line's bias, the bus reset and the wrap flag), sixteen columns stepped at one pitch (stage, pulse gate, cell, write and read switches, read driver), nine tails (stage, pulse gate, clock load) at the same pitch, two end blocks of two dummy windows each, and the row of twenty capacitors with two dummies at each end. In each block the NMOS stand on the left against the vss rail, the PMOS on the right against the vdd rail, and each net has one vertical Metal3 track between them; NMOS pins reach their track on Metal2 and PMOS pins on Metal4. The blocks meet in two channels of Metal4 tracks, with the taps on the tracks nearest the blocks. `signoff run signoff/core.toml --only drc,lvs,faults` on commit ba0ceea: DRC clean, LVS 2,073 devices and 43 ports matched, the planted fault caught ("XCH5 is cap_cmim area=72.25 in the schematic and area=64 in the layout"). The core is 581 x 191 um at a column pitch of 20.7 um.

Magic's extraction of that layout holds 16.2 pF in 22,470 capacitors. The nets that set the line's timing carry far more wire than the stage was sized for (3.5 fF a tap):

| Net | Wiring, fF | Largest parts |
|---|---|---|
| tap t6 | 71.3 | 10.7 to p8, 9.8 to cell 6's arm-latch input, 5.0 to each neighbouring tap, 3.9 to its own starved node |
| starved node of stage 5 | 20.2 | 3.9 to its own tap t5, 2.4 to its input t4, 3.6 to the pulse gate it drives |
| cell 5's qb, which drives its write gate | 120.9 | 21.0 to sd0, 12.9 to qb0 and 11.7 to vtrk, along its wire to an end block |
| closing pulse pn19 | 209.4 | 51.2 to pn11 and 49.5 to qb15, both of which run beside it to an end block |
| vtrk | 278.8 | 114.1 to the bus |
| bus | 266.0 | 114.1 to vtrk |
| hold node of cell 5 | 9.5 | 3.2 to vtrk |

Most of it is coupling between a gate's own input and output stubs, which cross the track area side by side, and between neighbouring tracks. The delay bench on the core alone (`signoff sim signoff/core.toml delay` with the delay bench's deck, which also runs 0.3 V, on the reduced extraction, each run on one core beside seven others) against the schematic (the schematic's tt figures from the same deck on commit 44b90a8):

| Layout | Tracks, channel pitch | 1.0 V at slow | 1.0 V at tt | 0.3 V at tt | 0.3 V at slow |
|---|---|---|---|---|---|
| schematic | | 132.2 ps (CI of a2249a2) | 84.8 ps | 619.4 ps | 911.4 ps (CI of a2249a2) |
| first drawing (commit 44b90a8) | 460 nm, 480 nm | not run | not run | 962.1 ps | not run |
| wider tracks, taps nearest the blocks, vtrk and the bus apart, hold tracks alone (a working tree between commits 44b90a8 and c6de3f2, not committed) | 660 nm, 840 nm | 423.6 ps | not run | 1,953.4 ps | 3,041.8 ps |
| the same at narrow pitch (commit c6de3f2) | 420 nm, 600 nm | 436.5 ps | 270.6 ps | 1,908.3 ps | 2,975.3 ps |
| final drawing, dummies reading qb and the closing pulses straight (CI of commit 430807c, the core's own 1.0 V bench) | 420 nm, 600 nm | 415.5 ps | 257.8 ps | not run | not run |

The first drawing's 0.3 V figure came from a run of the bench's deck on the reduced netlist by hand, which was stopped after that figure. On the drawing of commit c6de3f2 no cell opened in the bench's pass at 1.0 V, at tt or slow. A run of it at tt with more nodes saved showed cell 13's window latch still set after the reset, so its open flag held cells 0 to 2 closed and every later cell waited behind them; on the drawing of commit 8aa3948 the closing pulse of tap 19 falls only to 0.53 V in the clock pulse that should close every window, against 0.29 V for tap 6, whose wire is shorter. The close spread therefore has no figure on the extracted core, and the core's bench measures only the interval. The first drawing's 0.3 V figure is half that of the later ones. Between them the taps moved to the first channel tracks, vtrk and the bus moved apart and the hold tracks were kept alone; which of these slowed the line was not separated, and the run at narrow pitch shows that the track pitch is not the cause. Interval_at_1v0 is therefore missed by more than twice its limit at slow, and the channel benches simulate the schematic core (signoff/pending).

The first extraction did not finish a delay run in 40 minutes. `layout/reduce.py` merges the parallel fingers of a device into one instance with `m` and takes couplings under 1 fF to vss at both of their ends (about 3,300 couplings are kept); the delay bench on the reduced netlist took about 14 minutes at slow against about 6 on the schematic.

## Control curve of the delay line

Each starving device now has a floor current beside it, and the starved switches and restoring inverters are twice as wide. `make curve` (`benches/curve.py`) runs the core alone as the delay bench does (gear, reltol 1e-3, trtol 1), at vctrl 0.3 to 1.0 V, and draws `doc/delay_curve.png`. Schematic, commit d1f6dba, 2026-12-21. The ten-unit floor reference of the final netlist (commit a2249a2) keeps the floor's voltage, and a run of the target on it, stopped after three points so that a CI run could have the machine, gave 618.2, 498.2 and 357.4 ps at tt for 0.30, 0.35 and 0.40 V; the table and `doc/delay_curve.png` are from commit d1f6dba:

| vctrl | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.30 V | 621.6 ps | 1014.5 ps | 336.6 ps |
| 0.40 V | 359.3 ps | 833.4 ps | 173.8 ps |
| 0.50 V | 185.7 ps | 392.4 ps | 107.5 ps |
| 0.60 V | 118.4 ps | 198.7 ps | |
| 0.70 V | 97.2 ps | 150.7 ps | |
| 1.00 V | 84.9 ps | 130.1 ps | |

The same run found the 200 ps point and the tuning gain there at every corner:

| Corner | vctrl for 200 ps | Gain |
|---|---|---|
| tt | 0.487 V | 11.65 ps / 10 mV |
| slow | 0.563 V | 7.64 ps / 10 mV |
| slow_cold | 0.599 V | 9.37 ps / 10 mV |
| fast | 0.419 V | 13.78 ps / 10 mV |
| fast_hot | 0.377 V | 12.64 ps / 10 mV |

So the gain at the trim point now spans 7.6 to 13.8 ps per 10 mV over the corners, against about 2 ps per 10 mV at slow and 14 at fast on the line without the floor. At 0.3 V the slowest stage is about 1 ns (slow_cold), so the delay bench's 0.3 V run ends within 200 ns at every corner. At 1.0 V the same line at slow gave 132.2 ps on the schematic and 143.6 ps with 3.5 fF of estimated wire on every tap (a scratch copy of the netlist, not kept), against the 200 ps limit.

## Converged time step

The core alone at slow and fast, at vctrl 1.0 V and at the 200 ps point, run at four step settings (gear, schematic, commit 5e92e03, 2026-12-21):

| Setting | slow 1.0 V | slow 0.566 V | fast 1.0 V | fast 0.420 V |
|---|---|---|---|---|
| trtol 7, reltol 1e-3 | 136.2 ps | 198.8 ps | 60.8 ps | 199.3 ps |
| trtol 1, reltol 1e-3 | 132.2 ps | 197.4 ps | 59.1 ps | 199.1 ps |
| trtol 7, reltol 1e-4 | 132.0 ps | 197.4 ps | 59.0 ps | 199.1 ps |
| trtol 1, reltol 1e-4 | 131.3 ps | 197.3 ps | 58.7 ps | 198.9 ps |

trtol 1 at reltol 1e-3 agrees with both settings at 1e-4 within 0.7 %, while trtol 7 at 1e-3 is 3.7 % off at slow and 1.0 V. The delay bench and the record benches' trims therefore run at trtol 1 and reltol 1e-3. The bandwidth and power benches carry no XSPICE device and run at trtol 7, but they no longer trim: they run at a first guess and hold the interval of their own first pass within 5 % of 200 ps.

## Operating point of the channel at slow_cold

With the floor line, the channel's transient operating point at slow_cold failed at vctrl 0.56, 0.60 and 0.61 V: dynamic and true gmin stepping and source stepping all failed, so every trim probe there gave no interval. One probe deck (vctrl 0.6 V, a single clock edge, trtol 1), run alone with one option changed (2026-12-21):

| Option | slow_cold 0.60 V | slow_cold 0.57 V | tt 0.486 V |
|---|---|---|---|
| none | no operating point | 232.08 ps | 199.484 ps |
| `itl1=400` | no operating point | | |
| `gminsteps=30 srcsteps=30` | no operating point | | |
| `gmin=1e-10` | no operating point | | |
| `rshunt=1e15` | no operating point | | 199.484 ps |
| `rshunt=1e14` | 197.67 ps (after failed source stepping) | | |
| `rshunt=1e12` | 198.24 ps | 231.81 ps | 199.497 ps |

The channel decks now carry `rshunt=1e12`, which moves a stage by 0.27 ps at slow_cold and 0.013 ps at tt. On the line without the floor it had moved a stage by about 10 ps at 0.72 V, where the starving currents were in deep subthreshold (`doc/failures.md`).

## Kick at the ends of the trim tolerance

`make kick` (`benches/kick.py`, schematic) trims the channel to 197 and 203 ps, writes one end of the range into every cell, steps the input to the other end with the clock idle, waits 20 ns, and runs two passes. In the first every opening cell brings the old level; in the second none does. Figures are the first pass's held value less the second's, for cells 3 to 15, as mV for a full-range (0.2 V) step. Cells 14 and 15 have no opening after them in a single pass, so their figures (0.1 to 0.7 mV) show what is left without a kick.

On the line with its floor current and the dummies' new drivers (netlist of commit 39f1e9b, 2026-12-21):

| Case | vctrl | Worst up (cell) | Worst down (cell) |
|---|---|---|---|
| slow 197 ps | 0.5641 V | -2.518 mV (5) | +2.146 mV (3) |
| slow 203 ps | 0.5565 V | -2.340 mV (5) | +2.108 mV (4) |
| fast 197 ps | 0.4210 V | +0.522 mV (5) | +0.189 mV (12) |
| fast 203 ps | 0.4167 V | +0.473 mV (8) | +0.143 mV (10) |

On the line without the floor (netlist of commit 5d7d11a) the same target gave:

| Case | vctrl | Worst up (cell) | Worst down (cell) |
|---|---|---|---|
| slow 197 ps | 0.7110 V | -2.666 mV (5) | +2.163 mV (4) |
| slow 203 ps | 0.6861 V | -2.466 mV (6) | +2.146 mV (4) |
| fast 197 ps | 0.5017 V | +0.504 mV (6) | +0.219 mV (10) |
| fast 203 ps | 0.4974 V | +0.401 mV (9) | +0.290 mV (11) |

A wait of 60 ns instead of 20 gave -2.637 mV at slow 197 ps and +0.477 mV at fast 197 ps on the older line, and vtrk before the two passes differed by under 0.02 mV, so the buffer's memory of the step is not what is measured. The kick at slow is about five times the 0.5 mV aimed at, and the 6 ps across the trim tolerance moves it by about 0.2 mV (`doc/failures.md`). Three circuit trials against it, none taken, are in `doc/kick_trials.md`.

## Records in sessions side by side

A channel bench now writes a lead-in pass at mid-range in every session, then runs its records in up to four ngspice sessions at once, each from the operating point. The lead-in is the same in every session up to two periods after its edge, so the close instants of its pass show whether the sessions draw the same mismatch. The ramp bench at tt on the line without the floor (`signoff sim signoff/ringsampler.toml ramp --corner tt`, session code of commit 00ebd47, 2026-12-21, beside five to eight other runs) trimmed to 0.5657 V for 198.6 ps and decoded every stop cell as aimed:

| Session | Records | Time points | Iterations | Wall seconds |
|---|---|---|---|---|
| 0 | two 586 MHz sines (written only), one triangle | 15,782 | 59,895 | 1,605 |
| 1 | three DC | 17,005 | 62,055 | 1,638 |
| 2 | four triangles | 23,444 | 86,184 | 2,022 |
| 3 | three triangles | 18,141 | 66,819 | 1,710 |

The four sessions' first-pass intervals agreed to 0.000 ps, and `ramp_recovery` read 1.683 ps rms (raw error 7.034 ps; the wrap interval 226.3 ps recovered against 220.4 ps). The bench took 40 minutes of wall time against about 100 in one session, but 74,372 time points against 50,346, because each session pays for its own lead-in and each record now runs the clock a period before its release. A record written and read through the logic costs about 4,400 time points at tt (write 1,900, hold 370, read 2,170).

The write-read bench at tt on the same netlist (session code of commit 00ebd47, first guess 0.55 V) put the first pass 8.5 % above 200 ps and so failed its own check, which is how it should fail; its three levels inside the range read 1.941 mV (0.25, held at 1.0), 0.604 mV (0.5) and 0.631 mV (0.75). Counted at every close of its records, 153 closes had three capacitors on `vtrk`, 22 had four and 8 had five (R31).

The write-read bench in the CI run of commit 8064f0d (the line with its floor, the latch on the chain into cell 0, stop released with the clock running, first guesses) put the first pass 0.1 % from 200 ps at tt and decoded every record as valid:

| Corner | Level 0.25, held at 1.0 | 0.5, held at 0.0 | 0.75, held at 0.0 | Ramp record | Closes with 3 / 4 capacitors | Worst dummy opening against the nearest close |
|---|---|---|---|---|---|---|
| tt | 1.451 mV | 0.528 mV | 0.521 mV | 0.346 mV | 163 / 23 | 90.9 ps before |
| fast_hot | 1.285 mV | 1.857 mV | 1.308 mV | 0.976 mV | 166 / 18 | 78.4 ps before |

Each of its sessions took 11,900 to 12,600 time points and about 56 minutes of wall time (the analysis time that ngspice prints, which follows the wall clock) while 20 ngspice processes shared 8 cores; `ps` gave each about a quarter of a core. The three sessions of each corner gave the same first-pass intervals to 0.000 ps.

## Mismatch between two seeds and between sessions

The bandwidth bench at tt with two fixed-seed mismatch samples (`signoff sim signoff/ringsampler.toml bandwidth --corner tt --samples 2`, schematic, commit 8064f0d, 2026-12-21) printed the intervals of its lead-in pass at the first guess of vctrl (0.488 V):

| Run | Intervals of cells 0 to 14 (ps) | Mean |
|---|---|---|
| nominal | 195.48 198.85 195.31 193.26 195.69 196.59 196.02 196.16 196.27 202.87 203.22 201.45 202.48 203.43 204.72 | 198.79 ps |
| sample 1 | 192.04 189.19 178.33 189.71 197.90 191.47 198.21 204.98 203.80 211.63 179.62 238.55 198.21 224.37 194.73 | 199.52 ps |
| sample 2 | 193.27 192.45 190.51 198.50 192.00 186.71 207.82 204.01 197.64 203.79 195.81 199.19 197.72 199.88 216.57 | 198.39 ps |

The two seeds put the same intervals 15.0 ps apart (rms over cells, 39.4 ps at most), while their means differ by 1.1 ps. So a bench's sessions must agree within a fifth of that, 3.0 ps, on every cell (`session.SESSION_SPREAD_PS`); in every run so far they agreed to 0.000 ps. Both samples met the bandwidth row (at least 3000 MHz) with every opening at least 28.7 ps after its close. `make mismatch` itself (five samples of the delay, bandwidth and write-read benches) was not run on this netlist.

## Stop swept across one stage delay

`make stop-sweep` (`benches/stopsweep.py`, tt, schematic) writes five DC records in a row with the clock running throughout. Each record starts with `rst` and releases `stop` with the clock running, alternates its level between the ends of the range, and stops 40 ps later in the period than the one before, so the five stops cover one stage delay around the arm decision of cells 10 and 11. A record is whole when its parity word decodes with `wrap` set and every cell sits within 15 mV of the median pedestal (a runt window would keep most of the other record's level, about 150 mV away).

Run of 2026-12-19, trim at vctrl 0.566 V for 201.5 ps:

| Record | Stop in the period | Stop cell | Valid | Worst cell off the median pedestal |
|---|---|---|---|---|
| 0 | 2150 ps | 10 | 1 | 2.5 mV |
| 1 | 2190 ps | 10 | 1 | 2.3 mV |
| 2 | 2230 ps | 10 | 1 | 1.5 mV |
| 3 | 2270 ps | 10 | 1 | 3.1 mV |
| 4 | 2310 ps | 11 | 1 | 1.4 mV |

All five records are whole. The first run of the target judged the cells against vtrk itself and so reported every record as not whole, because every cell holds about 40 mV below vtrk (its pedestal); the figures above were read again from that same run with the pedestal taken out, which is how the script now judges them. The sweep was run at tt only.

The stop sweep with the clock running was also run at fast_hot and slow_cold on a standard-cell version of the column logic that is not in the netlist (`make stop-sweep CORNER=C`, on the netlist of commit 46bae8d). At fast_hot (vctrl 0.470 V, 199.3 ps) all five records were whole (stop cells 9, 9, 9, 10, 10, worst cell 1.0 to 4.0 mV off the median pedestal). At slow_cold (vctrl 0.760 V, 197.5 ps) none was: every pass after a release stopped at cell 9, so the words decoded to stop cells 14, 13, 13, 13, 13 without `wrap`, and cells 10 to 15 held the other record's level (124 to 322 mV off). The present netlist (hand-drawn gates) was swept at both corners on 2026-12-20 (`python benches/stopsweep.py C`, the same script as `make stop-sweep CORNER=C`). At fast_hot (vctrl 0.463 V, 198.9 ps) all five records were whole (stop cells 9, 9, 10, 10, 10, worst cell 2.6 to 2.9 mV off the median pedestal). At slow_cold (vctrl 0.720 V, 199.3 ps) none was: every word decoded without `wrap` (stop cells 10, 10, 9, 9, 9), and the records that followed one of the other level held cells about 197 mV off the median pedestal, which is the other record's level. So with the clock running, arming does not get through the chain in time at slow_cold, and the benches release `stop` with the clock idle (pending: arm_chain_running_clock).

The arm chain now bypasses the latches (`doc/failures.md`). On the first netlist with that chain (commit 0d6c9ee, branch `column`, `python benches/stopsweep.py C`) all five records were whole at every corner swept:

| Corner | Trim | Stop cells | Worst cell off the median pedestal |
|---|---|---|---|
| slow_cold | 0.720 V, 197.7 ps | 10, 10, 11, 11, 11 | 1.2 to 1.8 mV |
| tt | 0.5656 V, 198.7 ps | 10, 10, 10, 10, 10 | 0.9 to 2.0 mV |
| fast_hot | 0.4625 V, 199.0 ps | 9, 9, 9, 10, 10 | 2.2 to 3.5 mV |

On the netlist that also opens each window from the close of the cell three places back (commit 8ca84c3), the sweep at slow_cold again had all five records whole (vctrl 0.720 V, 197.6 ps, stop cells 10, 10, 11, 11, 11, worst cell 1.8 to 2.5 mV off the median pedestal) and so did the sweep at fast_hot (vctrl 0.4625 V, 198.9 ps, stop cells 9, 9, 10, 10, 10, worst cell 1.0 to 1.7 mV), and the bandwidth bench ran at every corner with every opening 21.2 to 60.5 ps after its close.

On the netlist of commit 898d88e, whose arm latches and chain are those of the final netlist (the chain latch into cell 0 clocked by copies of cell 12's arm clock), `make stop-sweep CORNER=slow_cold` on 2026-12-21 had all five records whole (vctrl 0.600 V, 198.0 ps, stop cells 10, 10, 10, 11, 11, worst cell 1.3 to 2.3 mV off the median pedestal). The sweep was not run at tt or fast_hot on it.

## Stop released at every phase of a running clock

The delay line alone (20 fF on each write gate, no bias, buffer or logic) took a reset and then a release of `stop` at one phase of a running clock, and each following pass's arm decisions were read from every cell's arm latch just after its arm edge. A pass is right when the armed cells are a run from cell 0. The script is a scratch tool, not kept in the project; the runs are on the schematic, 2026-12-21, at the helper's trims (slow_cold vctrl 0.72 V, tt 0.5656 V, fast_hot 0.4625 V).

| Netlist | Corner | Releases (before the clock edge of pass 1) | Passes not a run from cell 0 |
|---|---|---|---|
| commit cfe222f (chain into cell 0 follows stop at once) | slow_cold | 13, from 550 ps before to 50 ps after, 50 ps apart | 5: releases 250 to 50 ps before the edge armed `0011111010101010`, `0010101010101010` (three times) and `0010000000000000` |
| chain into cell 0 through a latch open while clk is low (not taken) | slow_cold | the same 13 | 1: the release 550 ps before the edge armed `0111111111111111` |
| chain into cell 0 through a latch held while tap 12 is high (branch `golatch`) | slow_cold | 17, from 1100 ps before to 200 ps after | none; releases up to 950 ps before the edge arm pass 1, later ones pass 2 |
| the same | tt | the same 17 | none; the change from pass 1 to pass 2 lies between 800 and 750 ps before the edge |
| the same | fast_hot | the same 17 | none; between 750 and 700 ps before the edge |

At fast_hot the script stopped with an index error on the last pass of the last release, after printing every other pass.

With that latch (branch `golatch`, commit af62c0d; not in the netlist, see `doc/failures.md`) the stop sweep ran again at three corners (`python benches/stopsweep.py C`, schematic, 2026-12-21). Its release, 0.6 ns before an edge, now falls while the chain into cell 0 is held, so arming starts an edge later and the sweep stops a pass later than before:

| Corner | Trim | Stop cells | Worst cell off the median pedestal | Records whole |
|---|---|---|---|---|
| slow_cold | 0.7200 V, 197.6 ps | 10, 10, 10, 11, 11 | 1.7 to 2.3 mV | 5 of 5 |
| tt | 0.5657 V, 198.6 ps | 9, 10, 10, 10, 10 | 0.4 to 1.8 mV | 5 of 5 |
| fast_hot | 0.4625 V, 198.9 ps | 9, 9, 9, 10, 10 | 1.0 to 3.0 mV | 5 of 5 |

The latch is now in the netlist, on the line with its floor current, and the record benches release `stop` half way through a running clock period. The stop sweep on that netlist (`python benches/stopsweep.py C`, the script of `make stop-sweep CORNER=C`, schematic, commit 8064f0d, 2026-12-21, beside a CI run):

| Corner | Trim | Stop cells | Worst cell off the median pedestal | Records whole |
|---|---|---|---|---|
| slow_cold | 0.6000 V, 198.2 ps | 10, 10, 10, 11, 11 | 1.7 to 3.3 mV | 5 of 5 |
| tt | 0.4860 V, 199.5 ps | 9, 9, 10, 10, 10 | 0.4 to 1.8 mV | 5 of 5 |
| fast_hot | 0.3760 V, 199.3 ps | 9, 9, 9, 9, 10 | 0.8 to 1.5 mV | 5 of 5 |

The release at 17 phases of a running clock was run on the line without the floor only.

With the dummies' new drivers (netlist of commit 39f1e9b, 2026-12-21, `python benches/stopsweep.py C`, schematic, beside other runs) the sweep again had every record whole:

| Corner | Trim | Stop cells | Worst cell off the median pedestal | Records whole |
|---|---|---|---|---|
| slow_cold | 0.6000 V, 197.9 ps | 10, 10, 10, 11, 11 | 1.5 to 3.0 mV | 5 of 5 |
| tt | 0.4860 V, 199.5 ps | 9, 9, 10, 10, 10 | 0.4 to 1.5 mV | 5 of 5 |
| fast_hot | 0.3760 V, 199.3 ps | 9, 9, 9, 10, 10 | 0.9 to 1.7 mV | 5 of 5 |

On the final netlist (commit a2249a2: the ten-unit floor reference and the parity toggles clocked through their own inverters; the same script, schematic, 2026-12-21, beside a CI run) every record was whole again:

| Corner | Trim | Stop cells | Worst cell off the median pedestal | Records whole |
|---|---|---|---|---|
| slow_cold | 0.6000 V, 198.2 ps | 10, 10, 10, 11, 11 | 1.5 to 3.2 mV | 5 of 5 |
| tt | 0.4860 V, 200.3 ps | 9, 9, 10, 10, 10 | 0.3 to 2.2 mV | 5 of 5 |
| fast_hot | 0.3760 V, 200.9 ps | 9, 9, 9, 9, 10 | 0.5 to 1.6 mV | 5 of 5 |

The sweep raises `stop` 1.95 ns after its pass's edge plus 0, 40, 80, 120 and 160 ps. So the arm decision of cell c comes 0.01 ns before to 0.03 ns after c stages at tt, 0.17 to 0.13 ns before at slow_cold and 0.03 to 0.07 ns after at fast_hot. The record benches raise `stop` 0.10 ns after c stages, half way between two decisions at tt; at slow_cold a record may stop a cell later than aimed, which the decoded word shows.

## Intervals of a running line

The ramp bench's closes (run of commit 39f1e9b at tt) showed the mean of the first fifteen intervals growing from 200.3 to 201.8 ps over the first 15 passes after an idle spell, and the wrap interval falling from 188 to 172 ps. A deck of the core alone (ideal `vtrk`, vctrl 0.486 V, tt, clock running from an idle line, gear, step limit 50 ps, ngspice one thread, 2026-12-21; a scratch deck, not kept) gave, pass by pass, the stage delay from tap 0 to tap 15 and the means of the two bias nodes:

| Pass after idle | Stage, old floor reference | vfloor | pbias | Stage, ten-unit reference | vfloor | pbias |
|---|---|---|---|---|---|---|
| 1 | 198.99 ps | 425.00 mV | 621.07 mV | 199.07 ps | 422.48 mV | 621.71 mV |
| 2 | 198.28 ps | 425.92 mV | 620.27 mV | 198.50 ps | 421.59 mV | 620.75 mV |
| 3 | 198.56 ps | 424.26 mV | 622.45 mV | 199.60 ps | 421.15 mV | 623.12 mV |
| 5 | 199.12 ps | 422.86 mV | 623.26 mV | 199.51 ps | 421.22 mV | 623.62 mV |
| 10 | 199.55 ps | 421.52 mV | 623.59 mV | 199.30 ps | 421.24 mV | 623.67 mV |
| 20 | 199.52 ps | 421.16 mV | 623.62 mV | 199.42 ps | 421.22 mV | 623.65 mV |

With the old reference the closes of cell 15 and the next cell 0 were 177 ps apart at first and then alternated between about 156 and 162 ps with the parity. With the ten-unit reference and the toggles clocked through their own inverters they stayed between 159 and 168 ps with no trend and no alternation. (The core alone runs a little faster than the channel, so its wrap interval is shorter.)

The ramp bench on that netlist (commit 4ad476e, `signoff sim signoff/ringsampler.toml ramp --corner tt`, schematic, 2026-12-21, beside a CI run) trimmed to 0.4860 V for 200.3 ps, stopped every record where aimed, and met its row: 1.019 ps rms (raw error 6.805 ps), with the wrap interval 179.61 ps recovered against 177.80 ps effective and every other interval within 1.6 ps. On the netlist before (commit 39f1e9b) the same bench gave 3.458 ps, with the wrap interval 194.08 ps against 181.04 ps.

## Run time of the channel benches

Trials at tt on one core each, on the channel before the flipped-follower buffer, read from ngspice's `rusage` and from the time points that each phase spent. The machine carried five to eight other runs at the same time, so the seconds are high by up to half; iterations and time points are not.

| Phase | Before | Now | What changed |
|---|---|---|---|
| Start of a session | 300 ns supply-ramp settle, about 150 s | operating point, 500 to 700 iterations (about 15 s) | `rst` and `stop` high, `clk` low; dynamic gmin stepping converges at every corner |
| Level search | in the first probe, after the settle | 40 ns transient sweep from the operating point | a dc sweep cost 2,700 iterations |
| Trim (level search and three probes) | about 4 minutes | 4,884 iterations, 626 time points | probes run 8 ns from the operating point; the record timeline starts at 45 ns, clear of them |
| Write of a DC record with the logic (trtol 1) | about 1,000 points | about 630 points | fewer waits between records |
| Read of 16 cells with the logic (trtol 1) | 3,420 points (piecewise-linear `rclk`) | 2,260 points (sine `rclk`) | a sine has no corners, so no breakpoints |
| Hold of 1 us | about 200 points | about 300 points | the step is held under 5 ns so that no `rclk` half cycle is skipped |
| Bandwidth record | 3 to 7 line periods a frequency, PWL sines | 1 or 2 periods, behavioural sines | no breakpoint every 8 ps at 3 GHz |

A record written and read through the logic thus costs about 3,500 time points, or about 5 minutes at tt on one core, against the 3 minutes aimed at. The decks with the logic run with `trtol` at 1, which ngspice sets for any deck with XSPICE devices. At 7 the same records took 40 % fewer time points, but the held values of one DC record moved by up to 1 mV from cell to cell (`xtrtol=3` gave 27 % fewer iterations and moved them by up to 0.3 mV), so the figures keep 1 (see `doc/failures.md`).

The read was checked against the piecewise-linear `rclk` on the same trim and records at tt: the sine clock sampled in the second read cycle read within 0.16 mV of the earlier clock, except cells 0 and 1 of the DC record, which the bus held at `vref` while idle now addresses.

Two more trials on the present channel (flipped-follower buffer, 108 fF cells), tt, one trim (vctrl 0.5663 V) and two DC records written, held 1 us and read through the logic, 2026-12-20, each on one core beside seven other runs:

| Trial | Hold points | Read points | Whole run | Reads against the run at trtol 1 |
|---|---|---|---|---|
| trtol 1 throughout (as the benches run) | 716 | 4,433 | 10,872 points, 657 s | |
| trtol 7 from 2 periods after each record's stop to the end of its read (`set xtrtol` between `stop` and `resume`) | 538 | 2,814 | 8,289 points, 504 s | every cell 0.43 to 0.49 mV higher |
| the logic's output bridge with 500 ps edges instead of 100 ps | 715 | 4,707 | 11,235 points, 829 s | every cell 0.24 to 0.29 mV higher |

At trtol 7 the hold capacitors themselves stepped by about 0.1 mV at the `rclk` edge inside the read cycle, where the step had grown to 3.8 ns, and the held values after the read moved by 0.45 mV; the hold alone (before the read) moved by under 1 uV. Neither change is taken. The read's time points cluster at its four switch transitions a cell (about 25 points each, at 10 to 20 ps steps over 0.4 ns) and restart at each `rclk` edge.

The whole write-read bench was then run both ways at tt on the netlist of commit a4cd60d (`signoff sim signoff/ringsampler.toml writeread --corner tt`, schematic, trim 0.5663 V for 198.7 ps, 2026-12-20, beside five to eight other runs):

| Hold and read at | Write, hold, read points | Whole run | dc_error_mv | ramp_error_mv |
|---|---|---|---|---|
| trtol 1 (as the bench runs) | 6,243, 1,240, 8,853 | 21,712 points, 79,050 iterations, 1,393 s | 0.620 | 0.399 |
| trtol 7 | 6,253, 1,024, 5,611 | 16,805 points, 64,778 iterations, 1,155 s | 0.672 | 0.230 |

The run at 7 was 17 % shorter, and the row's figure moved by 0.05 mV, but the ramp record's worst read moved by 0.17 mV. On the ramp bench's triangles, whose slopes are about 0.14 mV/ps, that is about 1 ps of interval error, half the row's limit, so the benches keep trtol 1.

The delay bench's 0.3 V transient runs to 5.1 us although the edge reaches the last tap after 0.12 us at fast_hot. Ending it at the crossing with `stop when` and, separately, a first run to 1.2 us (with 5.1 us only where the edge had not arrived) both stopped the transient at fast_hot with "timestep too small": at 109 ns with the first, and at 10.6 ns, in the supply ramp, with the second. The unchanged deck ran to the end on a netlist with the new write-gate driver alone (923.3 ps at 0.3 V, 84.5 ps at 1.0 V), but aborted the same way on the full column change of branch `column`: at fast and fast_hot on commit a4cd60d, and at tt, fast, slow and slow_cold once the bypassing arm chain was merged (a fresh-clone CI run of commit 8ca84c3, stopped once the delay rows had failed). So the deck's start from a supply ramp is fragile to any change of the circuit or the step sequence (`signoff sim signoff/ringsampler.toml delay --corner C`, schematic, 2026-12-20). A start from the operating point at vctrl 1.0 V, with vctrl then lowered with the clock idle, found no operating point at tt, fast and slow_cold, and with `stop` and `rst` high at the operating point still none at tt and slow_cold.

The aborts were then taken apart at slow on the merged column logic (commit 42a6d22), running the bench's own deck in ngspice to 300 ns, one thread each, 2026-12-21. The deck of the time held vctrl at 0.3 V through the supply ramp and let the step grow to 2 ns:

| Change to that deck | Run to 300 ns at slow |
|---|---|
| none | aborted at 114.8 ns; the last accepted step, 0.86 ns, took tap 1 from 0.27 to 0.54 V, and 1,414 iterations then failed to converge down to a 2.5e-21 s step |
| `itl4` 4 or 100 | aborted at the same instant |
| trapezoidal integration | aborted at 136.6 ns |
| `rshunt=1e12` | aborted at 121.3 ns |
| `cshunt` 1e-17, 1e-16, 1e-15 F | ran, aborted at 106.6 ns, ran |
| `vntol=1e-7 abstol=1e-13` | ran (640 points) |
| step limit 1 ns | ran (726 points) |
| step limit 0.5 ns | ran (934 points) |

So the aborts follow the step sequence, not one device. A 0.3 V run with `stop when` on tap 21 also showed that at slow tap 21 was already above 90 % of the supply when the clock edge came at 100 ns: at 0.3 V the line had not cleared what the supply ramp left in it. The deck now holds vctrl at 1.0 V until 60 ns and lowers it to 0.3 V by 70 ns, 30 ns before the edge, and ends each transient once tap 21 is at 90 % of the supply after the edge. With that start and the 2 ns limit the 0.3 V run still aborted at fast_hot (103.4 ns) and slow_cold (375.9 ns); with the 0.5 ns limit as well it ran at every corner (`signoff sim signoff/ringsampler.toml delay --corner C`, schematic, 2026-12-21, five runs sharing the cores with three others):

| Corner | interval at 0.3 V | at 1.0 V | Wall time |
|---|---|---|---|
| tt | 6781 ps | 113.05 ps | 268 s |
| slow | 7689 ps | 176.95 ps | 235 s |
| slow_cold | 96384 ps | 175.23 ps | 594 s |
| fast | 3153 ps | 78.41 ps | 255 s |
| fast_hot | 921.0 ps | 83.50 ps | 260 s |

The old deck gave 40392 ps at 0.3 V at slow_cold on the earlier column logic. At about 96 ns a stage the line there cannot clear in the 80 ns between the ramp and the edge, so the old figure may have timed crossings left from the ramp; that was not checked further. Both are far above the 200 ps asked.

On the netlist with the latch on the chain into cell 0 (branch `golatch`), the deck's 0.3 V transient at fast_hot aborted in CI at 115.5 ns. The same deck run alone to the tap 21 crossing (ngspice, one thread each, 2026-12-21) gave:

| Change to the deck | 0.3 V transient at fast_hot |
|---|---|
| none (0.5 ns step limit) | aborted at 115.5 ns |
| `vntol=1e-7 abstol=1e-13`, 0.5 ns limit | aborted at 114.6 ns |
| `cshunt=1e-17`, 0.5 ns limit | ran to the crossing (672 points) |
| `vntol=1e-7 abstol=1e-13`, 2 ns limit | ran to the crossing (534 points) |

With `cshunt=1e-17` in the deck on that netlist at the other corners (`signoff sim signoff/ringsampler.toml delay --corner C`, 2026-12-21), slow, slow_cold and fast ran to the end (7693, 96419 and 3155 ps at 0.3 V), but tt aborted at 153.7 ns. So no one setting has yet run every netlist at every corner, and the cause of the aborts is still open.

## Truth of the ramp bench, pass by pass

The ramp bench takes each cell's effective instant from two quadrature sines written through the real sampling. A trial wrote eight passes of each 600 MHz sine (the bench then wrote four) and three DC levels, without the logic and without reads, at tt with the trim of 2026-12-20 (vctrl 0.5663 V), once at reltol 1e-3 and once at 1e-4, both at trtol 1, and took the instants pass by pass:

| | reltol 1e-3 | reltol 1e-4 |
|---|---|---|
| spread of one pass's intervals about the mean of seven passes, rms over cells | 5.15 ps | 5.09 ps |
| spread of one pass's instants, per cell | 2.9 to 4.6 ps | 2.7 to 4.4 ps |

The two tolerances give the same instants pass by pass within 0.78 ps rms, and their seven-pass mean intervals within 0.47 ps rms, so the spread is the circuit, not the time step: a cell's effective instant moves with the level and slope of the input it samples, and each pass meets the sine at another phase. At 600 MHz a pass advances the phase by 0.92 of a sine period, so the three settled passes that the bench used met it at phases only 0.08 period apart, and their mean carried that bias. The bench now writes nine passes of each sine at 586 MHz (1.875 periods a clock period), whose eight settled passes meet it at eight phases an eighth of a period apart, so their mean cancels whatever repeats with the phase up to the seventh harmonic.

The ramp bench with these sines ran at tt on 2026-12-20 (`signoff sim signoff/ringsampler.toml ramp --corner tt`, schematic, trim 0.5663 V for 198.6 ps, every stop cell decoded as aimed): the recovered intervals met the effective ones within 1.018 ps rms (raw error of the nominal 200 ps, 7.568 ps). The largest difference is the wrap interval (227.55 ps recovered against 224.38 ps); every other cell is within 1.2 ps. The spread of the instants over the eight passes was 3.2 to 4.7 ps per cell, as in the trial. The run took 50,346 time points (write 22,594, hold 3,658, read 24,094) and 91 minutes of wall time beside seven to nine other runs.

## Delay figure against the time step

The delay bench's 1.0 V transient at tt, run once at each tolerance (gear, schematic, 2026-12-20, before the bus reset's control moved to the ramped supply, which the 1.0 V transient does not need): 114.6 ps at reltol 1e-3 and 111.9 ps at 1e-4, 2.4 % apart. At the trim point (vctrl 0.5658 V) the same transient gave 198.7 ps and 198.5 ps. The rows' margins are 10 % or more at every corner (worst 180.0 ps at slow against 200), so they stay at 1e-3.

`trtol` matters more than `reltol` here. The decks with the logic run at trtol 1 (ngspice's setting for XSPICE devices) and the others at 7, and at slow one vctrl gave 188.8 ps a stage at 1 and 198.0 ps at 7. The trims of the record benches therefore run at 1, as their record runs do.

## Crossed corners

`make crossed` (`benches/crossed.py`) runs each block's shortest bench at the crossings that the specification's ranges allow, with the kit's corner libraries. On the final netlist (commit a2249a2, schematic, 2026-12-21, beside a CI run) nothing failed, and every figure is inside the limits that the locked corners hold it to:

| Crossing | MOS | res, cap | vdd | temp | startup (ns) | OTA phase margin (deg) | GBW (MHz) | interval at 0.3 V (ps) | at 1.0 V (ps) | noise (mV, estimate) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.08 V | 0 C | 78.9 | 75.2 | 62.5 | 984.7 | 130.3 | 0.489 |
| ff_hot_low_supply | ff | bcs | 1.08 V | 85 C | 4.5 | 75.4 | 91.4 | 377.8 | 86.6 | 0.630 |
| ss_passives_best | ss | bcs | 1.08 V | 85 C | 63.3 | 73.7 | 81.5 | 911.3 | 132.2 | 0.619 |
| ff_passives_worst | ff | wcs | 1.32 V | 0 C | 26.8 | 80.1 | 82.0 | 445.1 | 59.2 | 0.500 |

ss_cold is the locked slow_cold corner again. The least margins are the interval at 1.0 V with slow transistors (132.2 ps against at most 200) and the interval at 0.3 V with fast transistors at the low supply (377.8 ps against at least 200). The run of 2026-12-20, on the line before its floor current, gave 180.6 ps at 1.0 V and 893 to 40390 ps at 0.3 V, with the other blocks' figures as now.

## Opening after close: a trial of the interlock

Cell i opens from tap i + 2 through six gates (pulse, inverter, the interlock's NAND3, the window latch's two NANDs, the driver), and cell i - 3 closes from tap i + 3 through three. Cell i therefore opens three gate delays less a stage after the close of cell i - 3, which is before that close wherever three gates are faster than a stage. In CI the worst cell opened 3.4 ps early at tt, 32 ps at slow and 68 ps at fast, so the kick of the opening cell lands while cell i - 3 is sampling. A trial on a scratch copy of the delay line moved each cell's interlock from the close of cell i - 4 to that of cell i - 3, with no device added, and ran the bandwidth bench (2026-12-20, schematic):

| Corner | Trim | Opening after the close of cell i - 3 | Bandwidth |
|---|---|---|---|
| tt | 0.565 V, 200.7 ps | +218 to +228 ps | at least 3000 MHz |
| fast | 0.500 V, 202.2 ps | +147 to +157 ps | at least 3000 MHz |
| slow | | the run failed: some windows never opened (9 samples a segment where the others had 16) | |

The opening then follows the close through four gates, 150 to 220 ps, which is about a stage, so its kick lands near the close of cell i - 2 instead. At slow the set pulse, two stages wide, ended before the interlock let go, and those cells were skipped. The trial is not taken: an opening must follow a close through a gate or two, which needs its own path to the write-gate driver.

## Opening after close

In the netlist now (first on branch `column`, see `doc/failures.md`), each write-gate driver waits for an open flag of the cell three places back (a small inverter on that cell's driver input), and the window latch is set from the tap after the arm tap. The bandwidth bench ran at every corner on 2026-12-20 (`signoff sim signoff/ringsampler.toml bandwidth --corner C`, schematic, the netlist of commit a4cd60d):

| Corner | Trim | Opening after the close of cell i - 3, every cell | Bandwidth |
|---|---|---|---|
| tt | 0.5661 V, 200.5 ps | 35 to 37 ps | at least 3000 MHz |
| slow | 0.7800 V, 199.7 ps | 61 to 63 ps | 2737 MHz |
| slow_cold | 0.7600 V, 198.2 ps | 60 to 66 ps | 2868 MHz |
| fast | 0.5000 V, 202.0 ps | 21 to 24 ps | at least 3000 MHz |
| fast_hot | 0.4639 V, 201.1 ps | 21 to 24 ps | at least 3000 MHz |

Each opening thus lands a gate or two after a close and 137 to 180 ps before the next one. The windows are about a stage shorter than before, which took the bandwidth at slow from 2995 to 2737 MHz. With the driver's wait alone and the set still from tap i + 2, fast and fast_hot opened 21 to 25 ps after the close, but slow opened 167 to 196 ps after it (cell 0 alone at 78 ps), because there the set path arrived about a stage late.

## Dummy openings

Each dummy's driver is now the cells' write-gate driver, held until no cell of the class of cell i - 3 is open (`doc/failures.md`). The write-read bench ran on that netlist (commit 39f1e9b, `signoff sim signoff/ringsampler.toml writeread --corner C`, schematic, 2026-12-21, beside other runs) at three corners. The openings below are each dummy's opening against the last close before it, read again from the same runs after the bench's first version had measured them against the nearest close, which at slow_cold is the next one:

| Corner | Stop cells (aimed 15, 9, 3, 12, 6, 11) | Dummy openings after the last close before them | Capacitors on `vtrk` at the closes of the records | write_read |
|---|---|---|---|---|
| tt | 15, 9, 3, 12, 6, 11 | 43 to 64 ps, and 116 to 200 ps for four openings | 3 at all 190 | 1.453 mV |
| slow_cold | 0, 10, 4, 13, 7, 12 | 72 to 128 ps | 3 at all 196 | 1.535 mV |
| fast_hot | 15, 9, 3, 12, 6, 11 | 27 to 44 ps, and 90 to 149 ps for five openings | 3 at all 190 | 1.720 mV |

The long openings were not traced one by one. In a scratch deck of the core alone at tt a dummy whose cell three places back was blocked too opened from its own set pulse, with no close to wait for, and such openings come after the last armed close. In the CI run of commit 8064f0d, with the dummies opened from their own set pulse, 6 to 23 closes a corner had four capacitors on `vtrk`. At slow_cold the dummy's latch is set at about the same time as the close that releases its driver, so the dummy opens about 120 ps after that close against about 65 ps for a cell, and its stale charge has about 80 ps to settle before the next close. A scratch trial that set the dummy's latch a stage earlier opened it 40 ps after the close at tt, but a dummy standing in for a blocked cell after a blocked cell then opened right at the last armed close, so it was not taken.

## Mismatch samples on the final netlist

Five samples with the kit's fixed seeds at tt, schematic, commit a2249a2, 2026-12-21, bench by bench as `make mismatch` runs them. The delay samples (`signoff sim signoff/ringsampler.toml delay --corner tt --samples 5`) ran beside a CI run. Every sample ran to the end, where sample 4 of the line before its floor had aborted at 0.3 V: the interval at 0.3 V was 613.5 to 623.2 ps (sigma 3.4 ps, nominal 618.0) and at 1.0 V 84.7 to 85.6 ps (sigma 0.36 ps, nominal 85.0). The bandwidth samples (`signoff sim signoff/ringsampler.toml bandwidth --corner tt --samples 5`, after the CI run) all met the row: every sample stayed above -3 dB up to 3000 MHz, the highest frequency run, with every opening 28.8 to 32.5 ps after the close of the cell three places back (36.1 ps nominal), and every first pass 0.3 to 0.5 % from 200 ps at the first guess of 0.488 V.

The write-read samples (`signoff sim signoff/ringsampler.toml writeread --corner tt --samples 5`, after the CI run, six runs of three sessions each side by side on 8 cores) all met the row: 1.354 to 1.630 mV against at most 5 (1.572 mV nominal, sigma 0.099 mV), the ramp record 0.291 to 0.400 mV, the first pass's memory of the record before 0.712 to 1.109 mV for a full-range step, every close of every sample with three capacitors on `vtrk` (190 closes each), dummies opening 37.5 to 43.2 ps after the last close before them at the least, every first pass 0.2 to 1.3 % from 200 ps at the first guess of 0.486 V, and each sample's three sessions agreeing to 0.000 ps.

## Mismatch samples

Five samples with the kit's fixed seeds at tt, schematic, 2026-12-20 (`signoff sim signoff/ringsampler.toml BENCH --corner tt --samples 5`, which `make mismatch` runs for delay, bandwidth and writeread). The bandwidth and write-read samples ran on the netlist and benches of commit 5c63b58 (the bandwidth trim starting from its first guess at trtol 7). The delay samples are an earlier run of the same deck.

| Sample | interval at 0.3 V (ps) | at 1.0 V (ps) | bandwidth (MHz) | open after close, worst cell (ps) | write_read (mV) | write-read trim: first edge of the record run against the trim's last probe (ps) |
|---|---|---|---|---|---|---|
| nominal | 6789 | 114.6 | at least 3000 | -3.4 | 0.543 | 198.52 against 198.65 |
| 1 | 6661 | 114.7 | at least 3000 | -20.5 | 0.534 | 198.65 against 198.66 |
| 2 | 6905 | 115.7 | at least 3000 | -51.0 | 0.567 | 198.56 against 198.62 |
| 3 | 6979 | 115.6 | at least 3000 | -8.0 | 0.624 | 198.66 against 198.60 |
| 4 | failed at 0.3 V | 114.7 | at least 3000 | -9.3 | 0.747 | 198.53 against 198.60 |
| 5 | 7275 | 115.7 | at least 3000 | -13.9 | 0.598 | 198.78 against 198.73 |

Every write-read sample meets its row (at most 5 mV), and every bandwidth sample stays above -3 dB up to 3000 MHz, the highest frequency run. Bandwidth sample 3 failed in an earlier run, whose trim started from another first guess, when its first probe's operating point did not converge (doc/failures.md). The write-read trims of the samples ended between 0.5629 V and 0.5680 V for the same 198.6 ps, so a sample moves the stage delay at one vctrl by about 1 ps. The record run's first edge and the trim's last probe agree within 0.07 ps in every sample, so both sessions draw the same mismatch. The nominal run differs by 0.13 ps, which is the time step, since it has no mismatch to draw.

Delay sample 4 still fails. Its 0.3 V transient stops with "timestep too small" at 190.8 ns, 91 ns after the clock edge, where the whole solution turns to NaN after one step from a point that looks normal (tap 13 rising through 0.63 V). `.option itl4=50` failed at the same instant, `.option klu` moved the failure to the nominal run at 215 ns, and a 1 ns step limit let sample 4 through but failed sample 1 at 173 ns and moved the fast figure by 0.11 %. The figure printed for sample 4 is the run's end, a lower bound far above 200 ps (pending: mismatch_samples).
## Mismatch samples on the column logic of commit a4cd60d

Five samples with the kit's fixed seeds at tt, schematic, 2026-12-20 (`signoff sim signoff/ringsampler.toml BENCH --corner tt --samples 5`, which `make mismatch` runs for delay, bandwidth and writeread), on the netlist of commit a4cd60d (each window opened by the close of the cell three places back); the write-read samples ran the bench of commit 9542444, which also prints what a first pass keeps of the record before.

| Sample | interval at 0.3 V (ps) | at 1.0 V (ps) | bandwidth (MHz) | open after close, worst cell (ps) | write_read (mV) | first pass, full-range step (mV) | write-read trim | first edge of the record run against the trim's last probe (ps) |
|---|---|---|---|---|---|---|---|---|
| nominal | 6783 | 114.6 | at least 3000 | 35.3 | 0.620 | 0.748 | 0.5663 V | 198.60 against 198.73 |
| 1 | 6666 | 114.6 | at least 3000 | 27.9 | 0.718 | 0.652 | 0.5659 V | 198.61 against 198.65 |
| 2 | 6909 | 115.6 | at least 3000 | 29.9 | 0.773 | 0.783 | 0.5680 V | 198.53 against 198.69 |
| 3 | 6966 | 115.1 | at least 3000 | 31.6 | 0.614 | 0.525 | 0.5660 V | 198.65 against 198.68 |
| 4 | 6539 | 114.3 | at least 3000 | 30.6 | 1.045 | 1.215 | 0.5668 V | 198.59 against 198.55 |
| 5 | 7273 | 115.2 | at least 3000 | 27.9 | 0.750 | 0.971 | 0.5630 V | 198.72 against 198.78 |

Every sample meets the delay, bandwidth and write-read rows, and every opening follows its close by at least 27.9 ps. Delay sample 4, whose 0.3 V transient had stopped with "timestep too small" on the earlier netlist, now runs to the end. The record run's first edge and the trim's last probe agree within 0.06 ps in samples 1, 3, 4 and 5, but differ by 0.16 ps in sample 2 and by 0.13 ps at nominal, where there is no mismatch to draw, so the time step alone moves that figure by more than the 0.1 ps asked. The trims of the samples spread over 5 mV of vctrl, about 1 ps of stage delay, so the two sessions do draw the same mismatch, but the 0.1 ps test is not met as asked.

The delay samples were run again on the netlist and deck of commit cfe222f, with the arm chain as well and the deck that starts with the line cleared (`signoff sim signoff/ringsampler.toml delay --corner tt --samples 5`, schematic, 2026-12-21). Every sample ran to the end and meets both rows: at 0.3 V 6781 ps nominal and 6345 to 7145 ps over the samples, at 1.0 V 113.05 ps nominal and 113.16 to 113.55 ps.
