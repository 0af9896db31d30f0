# ringsampler

ringsampler is a 16-cell switched-capacitor analog memory channel on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It samples a detector pulse at 5 GS/s, one cell every 200 ps on a 312.5 MHz clock, and reads it back at 20 MHz for the timing front end of a time-of-flight PET chip. Its main figure is the sampling-interval error after the two-step time calibration, whose code ships in the `ringsampler` Python package.

```
 source 50 ohm          +------------------------ core --------------------------------+
 in ---> [buffer] vtrk ->| 16 cells: write NMOS, C_h, read NMOS  + 4 dummy loads         |-- bus --> [ota] --> out --> ADC (1 pF)
             ^ vbn       |      ^ wr0..15                   ^ rd0..15 (drivers)  ^ bus_rst |      ^ vbp
 clk ------------------->| delayline: 2 + 16 + 4 starved stages, arm latches,            |      |
 vctrl, stop, rst ------>| set-reset windows, parity toggles, wrap flag                   |      |
                         +--------------+--------------------------------------------------+      |
                                        | par0..15, wrap        ^ rd0..15, bus_rst                |
 rclk, rst_n, start --------------> [readout, SystemVerilog] ---+--> addr, sample, stop_cell, valid|
 [bias] ---- vbn, vbp, vref ----------------------------------------------------------------------+
```

## Results

CI is `.ci/run` in a fresh clone of commit bc4e765 on 2026-12-22, which ran `signoff run` on `signoff/core.toml` and `signoff/ringsampler.toml`. Every figure in the table below is the same as in the CI run of commit 430807c. The core is drawn (`layout/core.py`, picture below), DRC and LVS clean, and its extracted netlist runs the delay row on the core alone. That row is missed, because the drawn line is three times slower than its schematic. The drawn core does not sample yet at any corner either. With the clock running and `stop` released (the extracted core alone, driven as the channel drives it, in a run outside CI), its write windows do not close: at fast_hot cell 0's window opens and stays open, and at the other corners no window opens and closes in a pass. The channel's rows therefore still run on the core's schematic (`signoff/pending`: core:spec:interval_at_1v0, channel_extracted). `signoff sim signoff/ringsampler.toml BENCH --corner C` runs one bench at one corner. The model and the logic's signoff benches and flow come later, so their rows are open.

![The drawn core](doc/core_layout.png)

The core as drawn (`make layout-picture`): the head at the left, sixteen columns and nine tails at one pitch along the top, the two channels, the capacitor row with two dummies at each end, and one end block of two dummy windows at each end of it.

| Row | Limit | Figure | Corners | From | Run |
|---|---|---|---|---|---|
| core: DRC, LVS, extraction | clean | DRC clean in the kit's deck; LVS 2,073 devices and 43 ports matched; 16.2 pF of wiring extracted | | extracted layout | CI |
| core: interval_at_1v0 | at most 200 ps | missed: 415.5 ps at slow (the worst), 413.5 slow_cold, 257.8 tt; met at fast_hot (182.2) and fast (171.6) | all five | extracted layout, core alone | CI |
| interval_at_0v3 | at least 200 ps | 336.6 ps at fast_hot (the worst); 445.3 fast, 618.2 tt, 911.6 slow, 984.3 slow_cold | all five | schematic (the row asks for the extracted core) | CI |
| interval_at_1v0 | at most 200 ps | 132.1 ps at slow (the worst); 130.2 slow_cold, 84.9 tt, 63.2 fast_hot, 59.2 fast | all five | schematic | CI |
| interval_100ps (stretch) | at most 100 ps at tt | 84.9 ps | tt | schematic | CI |
| bandwidth | at least 700 MHz | 2712 MHz at slow (the worst), 2936 MHz at slow_cold; tt, fast and fast_hot stay above -3 dB up to 3000 MHz, the highest frequency run, which is printed as a lower bound | all five | schematic | CI |
| write_read | at most 5 mV | 1.857 mV at fast_hot (the worst); 1.621 tt, 1.549 slow_cold, 1.349 slow, 0.545 fast, each the worst cell at a level inside the range held 1 us against the far end | all five | schematic, with the logic | CI |
| ramp_recovery | at most 2 ps rms | 1.009 ps rms (raw error 8.399 ps); the wrap interval 174.49 ps recovered against 172.32 ps effective, every other interval within 1.34 ps, and every record stopped at the cell aimed at | tt | schematic, with the logic | CI |
| noise | at most 0.8 mV | 0.544 mV (an estimate from .noise and kT/C) | tt | schematic | CI |
| power | at most 7 mW | 5.50 mW | tt | schematic | CI |
| ota_phase_margin | at least 60 deg | 75.2 deg at slow_cold (the worst); 77.2 tt; GBW 62 to 106 MHz | all five | schematic | CI |
| bias_startup | at most 1000 ns | 78.9 ns at slow_cold (the worst); 49.7 tt | all five | schematic | CI |
| cal_error, model_match | 2 ps, 3 mV | not built yet | | model | |
| logic_bench, logic_reset | 0, 0 | not a signoff bench yet; `make rtl-test` gives 63,969 checks passed, 0 failed, 0 unknown outputs | | Icarus | CI |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built yet | | | |

The benches that run at a first guess of vctrl (bandwidth, power and write-read) put the mean interval of their first pass 0.1 to 1.0 % from 200 ps in CI, and every bench's sessions gave the same first-pass intervals to 0.000 ps. Write-read counts the capacitors on `vtrk` at every close of its records and fails on any count but three: every one of 190 to 196 closes a corner had three, and the dummies opened 27.5 ps (fast_hot) to 88.6 ps (slow) after the last close before them, the least of each corner (CI). The bandwidth bench also prints each cell's opening after the close of the cell three places back, and fails if any is not after it: 34.8 ps at tt, 61.2 ps at slow, 63.4 ps at slow_cold, 21.1 ps at fast and 21.3 ps at fast_hot, the worst cell of each (CI). The delay bench prints the spread of the fifteen intervals between the cells' closing edges at 1.0 V on the schematic: 11.8 ps at fast to 25.8 ps at slow_cold (CI). Both planted faults are caught in CI: the OTA's Miller capacitor at a tenth fails the phase margin, and a hold capacitor drawn 8 um square fails LVS ("XCH5 is cap_cmim area=72.25 in the schematic and area=64 in the layout").

Outside CI (`doc/results.md`): the stop sweep has every record whole at slow_cold on this netlist's arm path (commit 898d88e), and at tt and fast_hot on the netlist before the core was split into blocks; `make crossed` and the mismatch samples are from that earlier netlist (commit 8659148), and the kick runs from the one of commit 39f1e9b. There, `make crossed` met every limit at the four crossings, five mismatch samples of the delay bench ran to the end (0.3 V: 613.5 to 623.2 ps at tt), five of the bandwidth bench met the row with every opening 28.8 ps or more after its close, and five of the write-read bench met the row (1.354 to 1.630 mV) with three capacitors on `vtrk` at every close. The kick left in the next sample is 2.34 to 2.52 mV at slow against 0.5 mV aimed at, and three circuit trials against it are in `doc/kick_trials.md` (pending: kick_trim_ends). The delay line's control curve is in `doc/delay_curve.png` (`make curve`, schematic, on the line before its ten-unit floor reference, whose first points the final netlist repeats within 0.6 %). The drawn core's wiring, the extracted line at each drawing tried, and what was seen of the cells that did not open in the extracted delay bench's pass are in `doc/results.md` (The drawn core).

Rows still open, and why, are listed in `signoff/pending`, which CI prints.

## Getting started

Two commands do all the set-up and work on a fresh machine that has the tools below:

| Command | What it does |
|---|---|
| `make` | Sets up `build/venv` with numpy, scipy, pytest and matplotlib, builds the logic's co-simulation image, draws the core into `build/gds/core.gds` and extracts it, and runs the main job: the channel at typical trims vctrl, then writes DC, quadrature-sine and triangle records in four ngspice sessions side by side, reads them back through the logic, and prints the 16 intervals recovered by the local step beside the effective intervals of the same run. It wants four free cores and takes about 30 to 40 minutes (40 on a loaded machine), and prints a line as the trim ends and as each session writes and reads each record. `make CORNER=slow` runs it at another corner. |
| `make test` | What CI runs, with the same venv: pytest, the logic's testbench, `signoff run` on every configuration in `signoff/`, then the pending list. |

`.ci/run` installs make and python3-venv, calls `make test`, and prints its wall time and the CPU time of everything it ran in core-minutes. Longer runs are make targets whose results are kept in `doc/results.md`: `make stop-sweep CORNER=C`, `make crossed` (each block's shortest bench at the crossed corners), `make mismatch` (five fixed-seed samples of the delay, bandwidth and write-read benches at tt), `make kick` (the kick of a newly opened cell left in the next sample, at both ends of the trim tolerance at slow and fast) and `make curve` (the delay line's control curve and `doc/delay_curve.png`).

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It judges the benches' figures against the specification's locked limits in `signoff/ringsampler.limits.toml` and `signoff/core.limits.toml`, and runs DRC (the kit's KLayout deck), LVS and extraction (Magic and netgen) on the drawn core. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the XSPICE code models and the Icarus co-simulation library (`ivlng`), Icarus Verilog 13, KLayout 0.30 with its Python module, Magic, netgen and GNU make.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with its OSDI models.
- Python 3.11 with numpy, scipy, pytest and matplotlib, which `make` installs into `build/venv`.

## How the channel works

An NMOS source follower drives the input onto the tracking line `vtrk`. It is a flipped follower: the follower carries a fixed current from a PMOS source, and a shunt NMOS driven from its drain takes whatever `vtrk` needs, so its gate-source voltage does not move across the range. The delay line has 2 + 16 + 4 current-starved stages, each restored by a plain inverter, and `vctrl` sets the stage delay (0.3 V slowest, 1.0 V fastest). Beside each starving NMOS sits a floor device, biased inside the line from a long PMOS into a diode, so that at 0.3 V a stage takes about 0.34 ns at fast_hot and 1 ns at slow_cold instead of crawling for 3 to 96 ns in deep subthreshold. The floor reference is ten units of the same devices, so its node, which every stage kicks as it switches, settles within two passes after an idle spell and the intervals do not drift with the line's activity. At 1.0 V the starved switches and the restoring inverters set the delay, about 132 ps a stage at slow with 3.5 fF of wire on each tap (`doc/delay_curve.png`, `make curve`); the taps of the core as now drawn carry 60 to 75 fF, which makes it 436 ps (`doc/results.md`). The taps drive set and reset pulses made from rising edges only, so drift of the falling edges does not move a sample. Cell i's window latch is set by the pulse of tap i + 1 and reset by that of tap i + 6, and its write-gate driver closes the window two gates after the reset pulse. The driver does not open the window as the latch is set. It waits for the cell three places back to close, and opens a gate after that close. The set comes early enough at every corner that this close, and not the set, opens the window, so each cell tracks from just after the close of cell i - 3 to its own close, about three stages. The stale charge that an opening cell brings to `vtrk` thus lands just after a sample and has most of a stage to decay before the next one.

Each cell has an arm latch, transparent while tap i is low. The window latch takes the arm decision a stage after that tap, and the window opens about three stages after it, so a late decision still opens the window at its usual instant. A cell arms only when `stop` is low and the cell before it is armed, and cell 0 arms when `stop` and `rst` are both low. The chain into cell 0 passes a latch that holds while tap 12 is high, from four stages before cell 0's arm edge to four after it, so a release of `stop` near that edge waits for the next pass instead of catching cell 0's latch half way. The chain that carries this bypasses the latches: an open cell passes on its neighbour's state and a closed one its own, through one gate a cell, so arming outruns the edge. Writing therefore always starts at cell 0 and runs on in order. A cell that is not armed opens one of four dummy capacitors instead, one for each class of cells (i mod 4), so the load on `vtrk` stays the same after a stop. The dummy's driver is the cells' own, held until no cell of the class of cell i - 3 is open, so a dummy too opens a gate after the close of the cell three places back, and every sample closes with three capacitors on `vtrk`: its own and those of the two cells or dummies after it. The write-read bench counts them at every close and fails on any other count. Each cell's parity toggles when its window opens, clocked through its own two inverters so that the parity it holds never loads the window latch, and `wrap` is set by cell 15's window. After a stop, the last cell written is j = (count of cells whose parity equals par0) - 1, and `valid` is `wrap` with a thermometer parity word.

The read is a charge share onto the bus, which a unity-gain OTA drives into the ADC. The logic reads cells 0 to 15 in index order, four `rclk` cycles a cell: bus reset to `vref`, idle, and two cycles with the read switch closed. `bus_rst` and `rd` change on opposite `rclk` edges, and the ADC samples `out` on the falling edge of the second read cycle, 18.75 ns after the read switch closed. While idle the logic holds `bus_rst`, so the bus and the OTA wait at `vref` through a hold.

### Use

| Step | Rule |
|---|---|
| Before an acquisition | Pulse `rst` while `stop` is high. |
| Start | Release `stop` with `clk` running or idle. A release near cell 0's arm edge arms from the next pass, so the armed cells are a run from cell 0: `make stop-sweep` has every record whole at slow_cold, tt and fast_hot on this netlist, and releases at 17 phases of a running clock armed a run from cell 0 at the same corners on the line before its floor current (`doc/results.md`). The benches release `stop` half way through a running clock period. |
| Trigger | Raise `stop` at any time. Windows already open complete. |
| Hold and read | Stop `clk` a period after `stop`, wait at least 1 us, then pulse `start` on the logic. |
| Data | Apply each cell's pedestal and gain from DC records, then the time calibration. |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `in` | in | Detector signal, driven through 50 ohm. The levels that give 0.15 V and 0.35 V at `vtrk` are found per run (about 0.71 V and 0.94 V at typical). |
| `clk` | in | 312.5 MHz sampling clock, through 50 ohm. |
| `vctrl` | in | Delay-line control, 0.3 to 1.0 V; about 0.49 V gives 200 ps at typical (schematic). The 200 ps point at every corner is in the table of `doc/results.md`, Control curve of the delay line. |
| `stop`, `rst` | in | Trigger and reset of the parities, `wrap` and the arm latches. |
| `rd0`..`rd15`, `bus_rst` | in | Read and bus-reset controls, from the logic. |
| `par0`..`par15`, `wrap` | out | Parity word and first-pass flag, to the logic. |
| `out` | out | Read amplifier output into the ADC (1 pF). |

## Files

| Path | Contents |
|---|---|
| `spice/` | One block a file: `bias.sp`, `buffer.sp`, `delayline.sp` (the stage, cell, dummy window, column and tail, with their gates in `gates.sp`), `core.sp` (the head, the end blocks and the row), `ota.sp`, `channel.sp`, and `readout.sp`, the logic's co-simulation wrapper. |
| `layout/` | `core.py`, which draws the core from `spice/core.sp` with klayout.db; `reduce.py`, which merges fingers and small couplings in the extracted netlist for the benches; `picture.py`, which draws `doc/core_layout.png`. |
| `rtl/` | `readout.sv`, its co-simulation wrapper and its testbench. |
| `benches/` | ngspice decks (`delay.sp`, `core_delay.sp` for the drawn core alone, `noise.sp`, `ota.sp`, `startup.sp`), command benches in Python that build one ngspice session each (`writeread.py`, `ramp.py`, `bandwidth.py`, `power.py`), and the make targets' scripts (`stopsweep.py`, `crossed.py`). |
| `ringsampler/` | Sample files, per-cell voltage calibration (lines and three-level curves), the two-step time calibration with the local step on triangle records and the truth from quadrature sines, the triangle record table, the stop-cell decoder, bench post-processing and the channel session driver. |
| `signoff/` | The locked limits, the project's two configurations (`ringsampler.toml` for the channel, `core.toml` for the drawn core) and the pending list. |
| `tests/` | pytest, the planted faults, inputs written by the project (`cases/`) and the few figures taken from papers (`fixtures/`). |
| `doc/` | `design_review.rst` (findings and what covers them), `failures.md` (design failures with cause and fix), `results.md` (runs made outside CI), `kick_trials.md` (circuit trials against the kick at slow). |

## Run time

A channel bench costs 40 to 100 ms a time point at tt on one core, since every PSP instance is evaluated at every iteration, and more when the machine is loaded. Every session starts from the channel's operating point, only `writeread` and `ramp` read cells back through the logic, the read takes a sine `rclk`, and bandwidth writes behavioural sines of one or two line periods a frequency. The decks with the logic run at trtol 1, which ngspice sets for any deck with XSPICE devices and which the write-read row needs, so a record written, held 1 us and read costs about 4,400 time points (write 1,900, hold 370, read 2,170). Only the ramp bench trims vctrl; the others run at a first guess for their corner and fail if their first pass lands more than 5 % from 200 ps. A bench runs its records in up to four ngspice sessions at once, one thread each, after one lead-in pass that every session shares; the bench prints the intervals of each session's lead-in pass and fails if two sessions differ, so every session is shown to draw the same mismatch.

| Bench | Sessions | A session | Records |
|---|---|---|---|
| ramp | trim, then 4 at tt | 15,600 to 23,600 time points, 22 to 27 minutes of transient analysis each in CI | two 586 MHz sines written, 3 DC and 8 triangle records written and read |
| writeread | 3 at each of 5 corners | 9,900 to 14,900 time points, 18 to 23 minutes of transient analysis each in CI, where up to 20 ngspice processes shared 8 cores | 6 records written and read |
| bandwidth | 1 at each of 5 corners | 1,400 to 2,700 time points, 1.5 to 5.5 minutes of transient analysis in CI | sines of 100 MHz to 3 GHz written |
| delay | 1 at each of 5 corners, two transients | ends within 200 ns of simulated time | |
| power | 1 at tt | 2,700 time points | 12 periods written |
| core delay, on the extracted core | 1 at each of 5 corners, one transient at 1.0 V | 1,600 to 1,930 time points, 100 to 119 s of transient analysis in CI | |

Before the benches, `make` draws the core, and `signoff run signoff/core.toml` runs DRC, LVS, the extraction, the core's delay bench and the planted layout fault in about 3.5 minutes of wall time in CI, the drawing included. The extracted netlist that the benches simulate is reduced first (`layout/reduce.py`): Magic's own netlist holds about 22,500 capacitors, and a delay run on it did not finish in 40 minutes.

The CI run of commit bc4e765 (`.ci/run` in a fresh clone, 2026-12-22, with no other job started on the machine) took 37 minutes of wall time on 8 cores and 240.6 core-minutes, and ended SIGNOFF OPEN for both configurations. The CI run of commit 430807c ran the same time points on the same 8 cores in 73 minutes and 463.9 core-minutes, so the run time moves with the machine by about a factor of two. The budget is 200 core-minutes, so the run time stays on the pending list (run_time). Nearly all of it is the 15 write-read and 4 ramp sessions: a record written, held 1 us and read through the logic costs about 4,400 time points at trtol 1. Splitting the records over sessions shortened the longest bench, but every session pays for its own lead-in and operating point, and trials to cheapen the read (trtol 7 in the hold and read, slower edges from the logic's bridge) moved the reads by up to 0.5 mV or saved nothing (`doc/results.md`).
