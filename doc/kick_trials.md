# Kick trials at slow

`make kick` leaves a full-range step's stale charge in the next sample at slow: -2.518 mV at 197 ps on the netlist of commit 39f1e9b, against the 0.5 mV we aim at (`doc/failures.md`). We tried three small changes on branch `kick2`, one commit each, and ran only the slow 197 ps case of the kick target for each, one ngspice process at a time under `nice -n 15`. A trial that came out near 1 mV or better also ran the fast 203 ps case. Every figure here is from the schematic, run on 2026-12-21 with

```
build/venv/bin/python benches/kick.py --case slow 197 --wait 20
build/venv/bin/python benches/kick.py --case fast 203 --wait 20
```

Each case trims the channel in its own session first, so every trial ran at its own vctrl. None of the trials is meant for merging as it stands.

## What the waveforms show

We ran the slow 197 ps case once on the unchanged netlist first. It gave the figures of the earlier run to the last digit (worst -2.518 mV, cell 5 up), and its waveforms refine the picture in `doc/failures.md` in three ways.

The figure is the first pass's held value less the second's, so it also holds each cell's own acquisition of the step, not only the kick of the cell opening two places on. Cells 14 and 15 have no such opener, and their -0.66 and -0.74 mV going up are that own part.

At slow the write switch conducts only in the top part of the gate's swing. A first-order model of one hold node, driven by the measured difference on `vtrk` and fitted to cell 6, puts its time constant at full gate near 100 ps at the top of the range and near 40 ps at the bottom. Going up, the hold node lags the dip and the cell's own step. Going down, it follows `vtrk` closely, and the dip, which peaks about 80 ps before the close's mid-supply crossing, is still there when the switch turns off.

The close of cell i - 1 and the opening of cell i + 2 are 61 to 65 ps apart at their mid-supply crossings. The closing switch stops conducting 20 to 45 ps before its crossing, though, and the opening switch starts only once its gate is a threshold above the old level, so about 100 ps of the 200 ps stage pass between one switch turning off and the next turning on.

We made the estimates below by hand from these figures, checked against that model, which scales the measured dip in time and area for a new capacitor and moves it for a new opening time. It is a fitted model of one cell, and we trust its figures to about half their size.

## Trials

| Trial | Commit | Change | Estimate, slow 197 ps | Slow 197 ps, worst | Up | Down | Fast 203 ps, worst |
|---|---|---|---|---|---|---|---|
| none | 39f1e9b | netlist of 39f1e9b | | -2.518 mV (cell 5 up) | -2.06 to -2.52 mV | +1.91 to +2.15 mV | not run |
| 1 | dbe628b | hold capacitor 7u x 7u, 75 fF instead of 108 fF | about 1.4 mV (up -1.1 to -1.4, down +1.1 to +1.7) | +2.131 mV (cell 4 down) | -1.37 to -1.51 mV | +1.41 to +2.13 mV | not run |
| 2 | ee90d8c | trial 1, and the opening pull-up of `dl_wrdrv` 8u + 8u, open flag 2u/4u | about 1.1 mV (up -1.1 to -1.3, down +0.6 to +1.2) | -1.107 mV (cell 4 up) | -0.68 to -1.11 mV | -0.20 to -0.71 mV | +0.361 mV (cell 4 down) |
| 3 | 6fe5be6 | trial 2, and the closing pull-down of `dl_wrdrv` 4u | about 1.25 mV (up about -1.25, down about +0.3) | +2.264 mV (cell 4 down) | -1.12 to -1.35 mV | +1.81 to +2.26 mV | not run |

Up and down give the range over cells 3 to 13. Cells 14 and 15, with no opener two places on, stayed within 0.74 mV in every run.

### Trial 1: a smaller hold capacitor

A capacitor two thirds the size holds two thirds of the stale charge, and the hold node's time constant shrinks with it. We expected about 1.4 mV, with the upward step gaining most. Going up the kick did fall, from about -2.4 to -1.5 mV, and the own part of cells 14 and 15 to 0.15 mV or less. Going down it stayed at +1.4 to +2.1 mV, more than we estimated. A narrower dip that still lands at the close is caught all the same.

### Trial 2: an earlier, sharper opening

Both devices of the opening stack of the write-gate driver went from 4u to 8u, and the open-flag inverter that drives the stack from 1u/2u to 2u/4u. We expected the dip to come 20 to 30 ps earlier and about 1.1 mV worst, with the downward step falling most. The slow worst came out at -1.107 mV as estimated, and the downward step overshot to -0.2 to -0.7 mV. The opening moved much further than we estimated, though. At slow it now follows the close three places back by 5 to 10 ps instead of 61 to 65 ps, because the wider stack and flag also load `qb` and the write gate, and the closing edge slowed from 89 to 97 ps (90 to 10 %) to 124 to 132 ps. At fast the opening now comes 1 to 3 ps before the close at the mid-supply crossings. The fast kick stayed small (+0.361 mV), but the window no longer breaks before it makes at fast. The write-read bench counts the write gates above mid-supply at each close and fails on any count other than three, so we expect it to fail at fast on this netlist.

### Trial 3: the closing edge sharpened back

Trial 2 lost the break before make at fast, so trial 3 widened the closing pull-down of the driver from 2u to 4u, to give back the closing edge's speed and the margin at fast. We expected the close to come about 15 to 30 ps earlier against the opening, and about 1.25 mV worst, with the downward step near +0.3 mV. The upward step came out as expected (-1.12 to -1.35 mV), but the downward step went back to +1.81 to +2.26 mV, and the opening now follows the close three places back by 69 to 73 ps at slow, later than before any trial.

The close moved about 64 ps against the opening, more than twice what we expected, so most of trial 2's gain came from its late close and not from its early opening. We think the 8u + 8u pull-up fought the 2u pull-down while `qb` rose, until `qb` turned XMPQ off, which delayed and slowed the close. With 4u the pull-down wins early. Over the three trials the downward figure follows that spacing, with about +2.0 mV at 61 to 65 ps, -0.2 to -0.7 mV at 5 to 10 ps and +2.1 mV at 69 to 73 ps. Fast was not run, since the slow figure stayed above 1 mV.

## Per cell

Slow 197 ps, mV for a full-range step.

| Cell | Before up | Trial 1 up | Trial 2 up | Trial 3 up | Before down | Trial 1 down | Trial 2 down | Trial 3 down |
|---|---|---|---|---|---|---|---|---|
| 3 | -2.374 | -1.512 | -0.982 | -1.228 | +2.146 | +1.976 | -0.318 | +2.199 |
| 4 | -2.396 | -1.456 | -1.107 | -1.122 | +2.124 | +2.131 | -0.201 | +2.264 |
| 5 | -2.518 | -1.495 | -0.979 | -1.238 | +2.113 | +1.960 | -0.299 | +2.153 |
| 6 | -2.465 | -1.505 | -0.961 | -1.247 | +2.121 | +2.010 | -0.328 | +2.120 |
| 7 | -2.392 | -1.446 | -0.935 | -1.208 | +2.108 | +1.992 | -0.338 | +2.131 |
| 8 | -2.396 | -1.442 | -0.960 | -1.200 | +2.105 | +1.885 | -0.355 | +2.111 |
| 9 | -2.366 | -1.478 | -0.968 | -1.212 | +2.065 | +1.986 | -0.354 | +2.084 |
| 10 | -2.360 | -1.448 | -0.767 | -1.334 | +1.909 | +1.413 | -0.601 | +1.875 |
| 11 | -2.298 | -1.427 | -0.791 | -1.331 | +2.027 | +1.480 | -0.585 | +1.986 |
| 12 | -2.099 | -1.373 | -0.682 | -1.345 | +1.961 | +1.553 | -0.710 | +1.805 |
| 13 | -2.062 | -1.373 | -0.800 | -1.225 | +2.068 | +1.694 | -0.511 | +2.080 |
| 14 | -0.661 | +0.152 | +0.138 | +0.143 | -0.375 | -0.107 | -0.019 | -0.007 |
| 15 | -0.735 | +0.051 | +0.064 | +0.019 | -0.096 | -0.051 | -0.031 | +0.095 |

Trial 2, fast 203 ps, mV for a full-range step:

| Cell | Up | Down |
|---|---|---|
| 3 | +0.183 | +0.216 |
| 4 | +0.150 | +0.361 |
| 5 | +0.111 | +0.304 |
| 6 | +0.107 | +0.118 |
| 7 | +0.109 | +0.322 |
| 8 | +0.115 | +0.332 |
| 9 | +0.115 | +0.254 |
| 10 | +0.121 | +0.260 |
| 11 | +0.125 | +0.293 |
| 12 | +0.029 | +0.213 |
| 13 | +0.030 | +0.198 |
| 14 | +0.175 | +0.149 |
| 15 | +0.195 | +0.131 |

Trims, each in the case's own session:

| Run | vctrl | Probe | Passes |
|---|---|---|---|
| Before | 0.5641 V | 197.25 ps | 196.92 to 197.02 ps |
| Trial 1 | 0.5645 V | 196.71 ps | 196.63 to 196.81 ps |
| Trial 2 | 0.5643 V | 197.03 ps | 197.36 to 197.53 ps |
| Trial 3 | 0.5644 V | 197.09 ps | 196.92 to 196.99 ps |
| Trial 2, fast 203 ps | 0.4168 V | 202.96 ps | 203.04 to 203.06 ps |

## Side effects, estimated

We did not rerun the bandwidth, write-read, noise, power, delay or hold-leakage rows on any trial netlist, so every side effect below is an estimate.

| Effect | Trial 1 | Trials 2 and 3 |
|---|---|---|
| kT/C at the hold, tt | 0.20 mV to 0.24 mV | as trial 1 |
| Noise row, the noise deck's own sum | 0.544 mV to about 0.63 to 0.67 mV, against 0.8 mV | as trial 1 |
| Read share a against the bus | 0.69 to about 0.61 | as trial 1 |
| Hold leakage, fast_hot | half again as much droop per us | as trial 1 |
| Pedestal | about half again, from about 40 mV to about 60 mV | as trial 1 |
| Opening after the close three places back, slow | unchanged, 61 to 65 ps | trial 2: 5 to 10 ps (measured), trial 3: 69 to 73 ps (measured) |
| The same at fast | unchanged | trial 2: 1 to 3 ps before the close (measured), trial 3: not run |
| Closing edge at slow, 90 to 10 % | 88 to 95 ps (measured) | trial 2: 124 to 132 ps, trial 3: 104 to 110 ps (measured) |
| Power at tt | unchanged | 0.1 to 0.2 mW more for the larger gates on `qb`, the open flag and the write gate, against 5.26 mW of 7 mW |

The noise range depends on how the part of the estimate that is not kT/C splits between the buffer and the read amplifier, since only the amplifier's part grows as a falls. For the leakage we ran one write switch alone at fast_hot (ff, 85 C, gate at 0 V, 0.15 V and 0.35 V on its two sides): 63 pA, which is 0.58 mV in 1 us on 108 fF and 0.85 mV on 75 fF. The write-read note in `doc/failures.md` reports up to 3.4 mV of leakage at the hold over 1 us at fast_hot, which this single-device figure does not account for, so the hold row has to be run before a smaller capacitor is taken. The noise deck carries the cell's capacitor size in two places (`Xch` and `Ccells`), and both would have to follow it. A slower closing edge spreads the sampling instant over the range, since the switch turns off a threshold above the held level, and the bandwidth bench would show it.

## Not run

Only the slow 197 ps case ran for trials 1 and 3, and the slow 197 and fast 203 ps cases for trial 2. The slow 203 ps and fast 197 ps cases, the other corners and the mismatch samples were not run on any trial, and neither was the fast case on the unchanged netlist (the fast figures in `doc/results.md` are from the line without its floor). No signoff row was rerun on a trial netlist: bandwidth, write-read (with its check on early openings), noise, power, the delay rows and the hold leakage are all estimates above. The closing-edge and opening figures come from the kick runs' own write-gate waveforms.

## Judgement

None of the three is worth taking as it stands, and none reached 0.5 mV at slow.

Trial 1 is the only one whose gain does not depend on timing between corners. It takes the upward step from -2.5 to -1.5 mV and removes the cell's own acquisition error, but the worst figure, now on the downward step, moves only from 2.52 to 2.13 mV, for about 0.1 mV more noise, half again as much hold leakage and pedestal, and a read share of 0.61. That is not a good trade for the kick alone.

Trial 2 shows that the downward kick is set by how long the opening cell's dip has before the close two places back. Moving that close later against the opening cancels it, and a straight line between trials 1 and 2 puts the zero near 20 ps from the close three places back to the opening at slow. Done with the driver's sizes, though, the same move reaches fast, where the opening came 1 to 3 ps before the close, and the closing edge slows by a third, which spreads the sampling instant over the range. Trial 3 shows the other side. A faster closing edge comes sooner after `qb` while the opening stays where it was, so the dip has less time. We would not take a faster write-gate turn-off for the kick.

To reach 0.5 mV we expect to need two things. The first is an opening placed 10 to 20 ps after the actual turn-off of the closing switch at every corner, for example timed from the closing write gate itself rather than from `qb`, at the cost of a small load on that gate, so that the slow corner's thresholds no longer waste half the stage. The second is a hold-node time constant at the top of the range of roughly half today's. Our model puts the capacitor for that near 55 fF, which would take the noise estimate to 0.74 to 0.81 mV against 0.8 mV and double the leakage, so more switch overdrive at the top of the range would be the better way. Neither was tried here.
