# ringsampler

ringsampler is a 16-cell switched-capacitor analog memory channel on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It samples a detector pulse at 5 GS/s, one cell every 200 ps on a 312.5 MHz clock, and reads it back at 20 MHz for the timing front end of a time-of-flight PET chip. Its main figure is the sampling-interval error after the two-step time calibration, whose code ships in the `ringsampler` Python package.

```
 source 50 ohm          +------------------------ core --------------------------------+
 in ---> [buffer] vtrk ->| 16 sampcells: write NMOS, C_h, read NMOS  + 4 dummy loads     |-- bus --> [ota] --> out --> ADC (1 pF)
             ^ vbn       |      ^ wr0..15                   ^ rd0..15 (drivers)  ^ bus_rst |      ^ vbp
 clk ------------------->| delayline: 2 + 16 + 4 starved stages, arm latches,            |      |
 vctrl, stop, rst ------>| set-reset windows, parity toggles, wrap flag                   |      |
                         +--------------+--------------------------------------------------+      |
                                        | par0..15, wrap        ^ rd0..15, bus_rst                |
 rclk, rst_n, start --------------> [readout, SystemVerilog] ---+--> addr, sample, stop_cell, valid|
 [bias] ---- vbn, vbp, vref ----------------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), from the run named in its last column. `signoff sim signoff/ringsampler.toml BENCH --corner C` runs one bench at one corner; `signoff run` runs them all. CI is `.ci/run` in a fresh clone of commit cfe222f on 2026-12-21, which ran `signoff run signoff/ringsampler.toml` at the five corners; the commits after it up to this one change only documentation and the branches' trials (the netlist, benches and logic are the same). The model, the extracted core, the logic's signoff benches and its flow come later, so their rows are open.

| Row | Limit | Figure | Corners | From | Run |
|---|---|---|---|---|---|
| interval_at_0v3 | at least 200 ps | 921.0 ps at fast_hot (the worst); 6781 tt, 7689 slow, 3153 fast, 96384 slow_cold | all five | schematic (the row asks for the extracted core) | CI |
| interval_at_1v0 | at most 200 ps | 177.0 ps at slow (the worst); 175.2 slow_cold, 113.0 tt, 83.5 fast_hot, 78.4 fast | all five | schematic | CI |
| interval_100ps (stretch) | at most 100 ps at tt | not met: 113.0 ps | tt | schematic | CI |
| bandwidth | at least 700 MHz | 2808 MHz at slow (the worst); 2898 slow_cold; tt, fast and fast_hot stay above -3 dB up to 3000 MHz, the highest frequency run, which is printed as a lower bound | all five | schematic | CI |
| write_read | at most 5 mV | 3.49 mV at fast_hot (the worst); 1.89 fast, 1.06 slow_cold, 0.70 tt, 0.61 slow | all five | schematic, with the logic | CI |
| ramp_recovery | at most 2 ps rms | 1.410 ps rms (raw error 6.902 ps); the largest difference is the wrap interval, 223.9 ps recovered against 219.5 ps | tt | schematic, with the logic | CI |
| noise | at most 0.8 mV | 0.544 mV (an estimate from .noise and kT/C) | tt | schematic | CI |
| power | at most 7 mW | 5.13 mW | tt | schematic | CI |
| ota_phase_margin | at least 60 deg | 75.2 deg at slow_cold (the worst); 77.2 tt; GBW 62 to 106 MHz | all five | schematic | CI |
| bias_startup | at most 1000 ns | 78.9 ns at slow_cold (the worst); 49.7 tt | all five | schematic | CI |
| cal_error, model_match | 2 ps, 3 mV | not built yet | | model | |
| logic_bench, logic_reset | 0, 0 | not a signoff bench yet; `make rtl-test` gives 63,969 checks passed, 0 failed, 0 unknown outputs | | Icarus | CI |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built yet | | | |

Five fixed-seed mismatch samples at tt (`make mismatch`, schematic) meet the delay rows, write_read (0.614 to 1.045 mV) and bandwidth (at least 3000 MHz) in every sample, and every opening follows its close by at least 27.9 ps: write-read and bandwidth on 2026-12-20 on the opening fix alone, the delay samples again on 2026-12-21 on the present netlist and deck (6345 to 7145 ps at 0.3 V, 113.2 to 113.5 ps at 1.0 V; `doc/results.md`).

The bandwidth bench also prints each cell's opening after the close of the cell three places back, and fails if any is not after it. Every opening follows that close by a short fixed path: 34.9 ps at tt, 60.5 ps at slow, 59.3 ps at slow_cold, 21.2 ps at fast and at fast_hot, the worst cell of each (CI). The planted fault (the OTA's Miller capacitor at a tenth) is caught in CI.

Rows still open, and why, are listed in `signoff/pending`, which CI prints.

## Getting started

Two commands do all the set-up and work on a fresh machine that has the tools below:

| Command | What it does |
|---|---|
| `make` | Sets up `build/venv` with numpy, scipy, pytest and matplotlib, builds the logic's co-simulation image and runs the main job: the channel at typical trims vctrl, then writes DC, quadrature-sine and triangle records in four ngspice sessions side by side, reads them back through the logic, and prints the 16 intervals recovered by the local step beside the effective intervals of the same run. It wants four free cores and takes about 30 to 40 minutes (40 on a loaded machine), and prints a line as the trim ends and as each session writes and reads each record. `make CORNER=slow` runs it at another corner. |
| `make test` | What CI runs, with the same venv: pytest, the logic's testbench, `signoff run` on every configuration in `signoff/`, then the pending list. |

`.ci/run` installs make and python3-venv, calls `make test`, and prints its wall time and the CPU time of everything it ran in core-minutes. Longer runs are make targets whose results are kept in `doc/results.md`: `make stop-sweep CORNER=C`, `make crossed` (each block's shortest bench at the crossed corners), `make mismatch` (five fixed-seed samples of the delay, bandwidth and write-read benches at tt), `make kick` (the kick of a newly opened cell left in the next sample, at both ends of the trim tolerance at slow and fast) and `make curve` (the delay line's control curve and `doc/delay_curve.png`).

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It judges the benches' figures against the specification's locked limits in `signoff/ringsampler.limits.toml`. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the XSPICE code models and the Icarus co-simulation library (`ivlng`), Icarus Verilog 13, and GNU make.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with its OSDI models.
- Python 3.11 with numpy, scipy, pytest and matplotlib, which `make` installs into `build/venv`.

## How the channel works

An NMOS source follower drives the input onto the tracking line `vtrk`. It is a flipped follower: the follower carries a fixed current from a PMOS source, and a shunt NMOS driven from its drain takes whatever `vtrk` needs, so its gate-source voltage does not move across the range. The delay line has 2 + 16 + 4 current-starved stages, each restored by a plain inverter, and `vctrl` sets the stage delay (0.3 V slowest, 1.0 V fastest). Beside each starving NMOS sits a floor device, biased inside the line from a long PMOS into a diode, so that at 0.3 V a stage takes about 0.34 ns at fast_hot and 1 ns at slow_cold instead of crawling for 3 to 96 ns in deep subthreshold. At 1.0 V the starved switches and the restoring inverters set the delay, about 132 ps a stage at slow, which leaves room for the tap wires of the drawn core (`doc/delay_curve.png`, `make curve`). The taps drive set and reset pulses made from rising edges only, so drift of the falling edges does not move a sample. Cell i's window latch is set by the pulse of tap i + 1 and reset by that of tap i + 6, and its write-gate driver closes the window two gates after the reset pulse. The driver does not open the window as the latch is set. It waits for the cell three places back to close, and opens a gate after that close. The set comes early enough at every corner that this close, and not the set, opens the window, so each cell tracks from just after the close of cell i - 3 to its own close, about three stages. The stale charge that an opening cell brings to `vtrk` thus lands just after a sample and has most of a stage to decay before the next one.

Each cell has an arm latch, transparent while tap i is low. The window latch takes the arm decision a stage after that tap, and the window opens about three stages after it, so a late decision still opens the window at its usual instant. A cell arms only when `stop` is low and the cell before it is armed, and cell 0 arms when `stop` and `rst` are both low. The chain into cell 0 passes a latch that holds while tap 12 is high, from four stages before cell 0's arm edge to four after it, so a release of `stop` near that edge waits for the next pass instead of catching cell 0's latch half way. The chain that carries this bypasses the latches: an open cell passes on its neighbour's state and a closed one its own, through one gate a cell, so arming outruns the edge. Writing therefore always starts at cell 0 and runs on in order. A cell that is not armed opens one of four dummy capacitors instead, so the load on `vtrk` stays about the same after a stop. Each sample should close with three capacitors on `vtrk`, its own and those of the two cells after it. The dummy windows still open from their own tap through six gates rather than after a close, so near a stop some samples close with four or five; the write-read bench counts them (pending: dummy_opening). Each cell's parity toggles when its window opens, and `wrap` is set by cell 15's window. After a stop, the last cell written is j = (count of cells whose parity equals par0) - 1, and `valid` is `wrap` with a thermometer parity word.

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
| `vctrl` | in | Delay-line control, 0.3 to 1.0 V; about 0.6 V gives 200 ps at typical. |
| `stop`, `rst` | in | Trigger and reset of the parities, `wrap` and the arm latches. |
| `rd0`..`rd15`, `bus_rst` | in | Read and bus-reset controls, from the logic. |
| `par0`..`par15`, `wrap` | out | Parity word and first-pass flag, to the logic. |
| `out` | out | Read amplifier output into the ADC (1 pF). |

## Files

| Path | Contents |
|---|---|
| `spice/` | One block a file: `bias.sp`, `buffer.sp`, `delayline.sp` (with its gates in `gates.sp`), `sampcell.sp`, `core.sp`, `ota.sp`, `channel.sp`, and `readout.sp`, the logic's co-simulation wrapper. |
| `rtl/` | `readout.sv`, its co-simulation wrapper and its testbench. |
| `benches/` | ngspice decks (`delay.sp`, `noise.sp`, `ota.sp`, `startup.sp`), command benches in Python that build one ngspice session each (`writeread.py`, `ramp.py`, `bandwidth.py`, `power.py`), and the make targets' scripts (`stopsweep.py`, `crossed.py`). |
| `ringsampler/` | Sample files, per-cell voltage calibration (lines and three-level curves), the two-step time calibration with the local step on triangle records and the truth from quadrature sines, the triangle record table, the stop-cell decoder, bench post-processing and the channel session driver. |
| `signoff/` | The locked limits, the project's configuration and the pending list. |
| `tests/` | pytest, the planted fault, inputs written by the project (`cases/`) and the few figures taken from papers (`fixtures/`). |
| `doc/` | `design_review.rst` (findings and what covers them), `failures.md` (design failures with cause and fix), `results.md` (runs made outside CI). |

## Run time

A channel bench costs 40 to 60 ms a time point at tt on one core, since every PSP instance is evaluated at every iteration. Every session now starts from the channel's operating point, only `writeread` and `ramp` read cells back through the logic, the read takes a sine `rclk`, and bandwidth writes behavioural sines of one or two line periods a frequency (`doc/results.md` has the cost of each phase). The decks with the logic run at trtol 1, which ngspice sets for any deck with XSPICE devices and which the write-read row needs, so a record written and read costs about 3,500 time points, or about 5 minutes at tt, against the 3 minutes aimed at.

| Bench | Sessions | Measured in the CI run, one session (wall, 8 runs in parallel on 8 cores at first) | Wall minutes summed over sessions |
|---|---|---|---|
| ramp | tt | about 101 minutes (trim, two 586 MHz sines of nine passes written, 3 DC and 8 triangle records written and read) | about 101 |
| writeread | 5 corners | 32 to 42 minutes (trim, 3 DC records and a ramp, each written and read) | about 186 |
| bandwidth | 5 corners | 6 to 13 minutes | about 45 |
| delay | 5 corners | 5 to 14 minutes (slow_cold's 0.3 V edge crawls for 2 us at a 0.5 ns step limit) | about 39 |
| power | tt | 7 minutes | 7 |
| noise, ota, startup, the OTA fault | | under a minute each | about 2 |

The last column adds up wall minutes of runs that shared the cores, taken from the first and last files each run wrote, so it is higher than the CPU time they used.

The CI run (`.ci/run` in a fresh clone of commit cfe222f, 2026-12-21) took 118 minutes of wall time on 8 cores and 336.5 core-minutes of CPU, while up to six other simulations of this session shared the machine for most of the run (user and system time of everything it ran, which `.ci/run` prints at its end), against a budget of 200; it ended SIGNOFF OPEN, with every failing item on the pending list. `signoff run -j 8` runs the benches and corners in parallel, longest first, so after about 40 minutes the ramp bench ran alone. The column logic of this netlist (the write-gate drivers that wait for the close three cells back and the arm chain beside the latches) takes the core from 1,513 to 1,843 MOS devices, and the delay bench's 0.3 V run now crawls at a 0.5 ns step limit, so every bench costs more than in the run of commit e6fe1d2 (225.2 core-minutes, ramp 77 minutes). The ramp bench alone is over the 25 minutes allowed a bench at one corner, and the whole run is over the budget (pending: run_time). Trials to cheapen the read (trtol 7 in the hold and read, slower edges from the logic's bridge) moved the reads by up to 0.5 mV or saved nothing (`doc/results.md`).
