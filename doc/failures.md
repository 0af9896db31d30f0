# Design failures

Each failure met while building the channel, with its cause and fix.

## Delay line and core

### Reset armed every cell and set every parity
The first arm latch made `armb = NOR(m, rst)`, so `rst` drove `armb` low and armed every cell, and the parity toggle's `parb = NOR(sa, rst)` set every parity to 1. Both resets acted on the wrong polarity. The latch now makes `arm = NOR(not m, rst)` and the toggle `par = NOR(not sa, rst)`, so `rst` leaves every cell unarmed and every parity at 0.

### Windows never closed
The closing pulse was `NAND(tap k, starved node of stage k+1)`. The starved node starts to fall as soon as tap k passes threshold, so the pulse was a runt that reached only 0.56 V and never reset a window latch. The pulse now ends on the starved node of stage k+3, which makes it about two stages wide. Three stages (22 to 24) were added at the end of the line to end the last pulses, with matching loads on the first starved nodes.

### Cells 0 to 3 opened only once
With the interlock that holds a cell's opening until the cell four places back has closed, cells 0 to 3 wait for cells 12 to 15 of the previous edge. At vctrl 0.55 V the stage was 216 ps, so the overlap was 260 ps, longer than the one-stage set pulse, and the opening was lost for every later pass. The two-stage pulse above also fixes this for stages up to about 225 ps, and the trim holds the stage within 3 ps of 200 ps.

### Duplicate instance name
Two instances named `Xmb` in the column subcircuit stopped ngspice with "device already exists". The arm latch's inverter is now `Xam`.

### Write-read error from the vbn filter
The first buffer filtered vbn with 20u of rppd into a 20u x 20u cap_cmim. The sink's Cgd kicks that node whenever vtrk moves, and the kick decayed over microseconds, so each record carried the level of the one before: 11 mV of input-referred error at mid-range at tt. The filter is now rppd 4u into a 7u x 7u cap_cmim (about 1.2 ns with the sink's gate), each record waits 10 ns at its level before stop is released, and the error at tt fell to 4.4 mV. The noise estimate rose from 0.70 to 0.73 mV.

### Write-read at fast_hot
At fast_hot the worst cell reads 9.6 mV from its input after the end-level line, against 5 mV. The run shows three parts at mid-range: the buffer's own curvature (vtrk steps of 47.6 to 52.4 mV between equal input steps, 2.9 mV at the input), the hold pedestal's curvature (1 to 3 mV), and the write switch leaking over the 1 us hold with the input at the far end (up to 3.4 mV at the hold). Not fixed yet; the row stays on the pending list.

### First passes cut short
Arming rippled from cell 0 through the open arm latches at about 0.33 ns a cell at tt (five gates a cell), slower than the edge's 0.2 ns. Released just before the first edge, the first pass wrote only cells 0 to 5; released with the clock running at slow, the passes grew from 0 to 5, then 0 to 11, then all cells. Cut passes break the parity count. A version that gated each arm with the previous cell's tap failed its own latch setup time and was dropped. The chain now leaves from the latch node (three gates a cell, upsized), and the benches release stop with the clock idle, 10 ns before the first edge, so the ripple finishes first. With the clock running the present chain is shown at tt only (`make stop-sweep`).

### First passes cut short at slow_cold
With the clock running, the chain through the latches (NOR, transmission gate and inverter a cell) took about 245 ps a cell at slow_cold against a 199 ps stage, so every first pass after a release stopped at cell 9 or 10 and no record of the stop sweep was whole. On branch `column` the chain bypasses the latches. An open cell passes the previous cell's chain through one AOI22 or OAI22, a closed cell passes its own arm state, and both polarities run side by side. At slow_cold it ripples at about 105 ps a cell rising and 100 ps falling, and the stop sweep has every record whole at slow_cold, tt and fast_hot.

Two earlier versions of the bypass armed cells behind an unarmed one. We found them with the delay line alone and a running clock, releasing stop at several phases of the clock after a reset. The first left stop out of the chain, so a chain from an open cell 0 ran ahead through the open cells while stop was high. Released 400 ps after the edge, just after cell 0 had closed unarmed, stop armed cells 4 to 15 of that pass at slow_cold. The second took stop into the chain at cell 0, but an open cell's chain was also held up by its own arm. Released within 100 ps before the edge at fast_hot, a chain that cell 0 did not keep had already armed cells further on, and it fell back at latch speed, behind the edge, so cells 2 to 15 stayed armed behind cells 0 and 1. The chain into cell 0 is now `NOR(rst, stop)` with its inverse taken from the first buffer stage, and an open cell's chain follows the previous cell's chain alone.

That chain still armed cells behind an unarmed one when stop was released 50 to 250 ps before a clock edge at slow_cold. Cell 0 was caught half way at its arm edge, its arm passed on as a mid-level for about 100 ps before it resolved low, and the next cells were caught the same way, so the pass armed mostly every other cell from cell 2 on. The release reached cell 0's latch input within a stage of its arm edge, because the chain into cell 0 followed stop at once. A latch on that chain, open while clk is low, only moved the window: cell 0's arm edge comes a stage after clk rises, which left the latch's own slow output (about 300 ps from stop at slow_cold) too little time, and a release 550 ps before the edge still armed cells 1 to 15 behind cell 0. On branch `golatch` (commit af62c0d) the latch is timed by tap 12 instead (through cell 12's own clock inverters, so the tap's load does not change): it holds from four stages before cell 0's arm edge to four stages after it. A release in that time waits for tap 12 to fall and arms from the next pass, and a release caught as the latch closes has four stages to settle before cell 0 decides. With the clock idle every tap is low and the latch is open, so the benches' releases are unchanged. Released at 17 phases from 1.1 ns before an edge to 0.2 ns after it, every pass armed a run of cells from cell 0 at slow_cold, tt and fast_hot, and the stop sweep and write-read bench passed on it (`doc/results.md`). In its CI run (a fresh clone of commit 88744da, 2026-12-21) the delay bench's 0.3 V transient aborted again with "timestep too small" at fast_hot, 15 ns after the edge, so the netlist keeps the chain without that latch, and the benches release stop with the clock idle.

### Column changes held back by the delay bench
The opening fix passed the bandwidth bench at every corner and the write-read and ramp benches at tt. With the arm chain merged as well, the bandwidth and write-read benches passed at every corner and the stop sweep at slow_cold and fast_hot. But the delay bench's 0.3 V transient, which starts from a supply ramp with `uic`, aborted with "timestep too small" on them: at fast and fast_hot with the opening fix, and at tt, fast, slow and slow_cold with the arm chain as well. trtol at 1 or 3, ending the run early and starting from an operating point each failed at some corner (`doc/results.md`). The aborts repeat at the same instants with `gmin=1e-10`, with `maxord=1` and with `itl4` at 4 or 100, so they are not chance steps.

Two things were wrong with the deck. It ramped the supply with vctrl already at 0.3 V, where a stage takes 3 to 40 ns, so whatever the ramp left in the 25 stages had not cleared 80 ns later: at slow, tap 21 was still high when the clock edge came. And it let the step grow to 2 ns while taps crawled through mid-supply for nanoseconds into the logic's gates. At slow the last accepted step before the abort was 0.86 ns, in which tap 1 rose from 0.27 to 0.54 V; from that point no step, down to 2.5e-21 s, converged. The deck now holds vctrl at 1.0 V through the ramp, where the line clears in a few nanoseconds, and lowers it to 0.3 V 30 ns before the edge; it limits the step to 0.5 ns and ends each run once tap 21 has reached 90 % of the supply after the edge. With the cleared start alone and the 2 ns limit the run still aborted at fast_hot and slow_cold; with both changes it ran at every corner (`doc/results.md`). Both column changes then went into the netlist. The deck is still not robust: with one more latch on the chain into cell 0 (branch `golatch`) the 0.3 V transient aborted again at fast_hot, at 115.5 ns with vtrk named, 0.5 ns step limit and all, so why no step converges from such a point is still open.

### Delay bench stopped at fast
The 0.3 V transient at fast stopped with "timestep too small" at vtrk 150 ns after the edge. The deck tied `bus_rst` to the grounded read controls, so the bus floated on the off read switches although its comment said it was held at vref. With the bus held at vref through its reset switch the same transient ran past that point. Its control was first a source at vdd from t = 0, which stopped the 0.3 V transient with "timestep too small" during the supply ramp at tt, slow and fast in the next CI run; tied to the ramped supply it runs to the end at every corner.

### Openings before the close three cells back
Cell i opened from tap i + 2 through six gates and cell i - 3 closed from tap i + 3 through three, so the opening came before that close wherever three gates were faster than a stage: 3.4 ps early at tt and up to 68 ps at fast in the CI run of commit 8a19221. On branch `column` the write-gate driver waits for an open flag of the cell three places back (a small inverter on that cell's driver input), through two series PMOS. With that alone, fast and fast_hot opened 21 to 25 ps after the close, but slow still opened 167 to 196 ps after it, about a stage, because there the set path itself arrived that late and the kick landed near the next close. The window latch is set from tap i + 1 there, and the interlock on the cell four places back, which would have held that set back again, is gone. Every opening then follows the close by 21 to 66 ps at every corner (bandwidth bench, schematic, 2026-12-20).

### Dummies opening before the close three cells back
Once every cell opened on the close of the cell three places back, the dummy windows still opened from their own set pulse: tap i + 2 through six gates, against three gates from tap i + 3 for the close of cell i - 3. In the CI run of commit 8064f0d the dummies opened 61 to 91 ps before that close at every corner, so after each stop the last three samples closed with four capacitors on `vtrk` (6 to 23 closes a corner). Each dummy's driver is now the cells' own write-gate driver, held by the closed flags of the next class: a NAND4 of the qb of the four cells of class k + 1, the class of cell i - 3. Every cell after a stop is blocked, so once cell i - 3 has closed no cell of that class opens again before the dummy is reset, and the flag needs no latch of its own. A first trial that ran every window latch in every pass and steered it to the cell or the dummy (commit a547a32) was never simulated and was set aside for this smaller change. The dummies now open 43 to 64 ps after that close at tt, 27 to 44 ps at fast_hot and 72 to 128 ps at slow_cold, and every close of the write-read records has three capacitors on `vtrk` at those corners (`doc/results.md`). At slow_cold the dummy's own latch is set about as late as the close that releases it, so its opening still comes about 55 ps later than a cell's.

### Column logic on the kit's standard cells, not taken yet
A first standard-cell version of the column logic (every gate, latch and toggle from `sg13g2_stdcell`, the write-gate driver waiting for the open flag of slot i-3) made every opening follow a close by about two gates: 80 to 87 ps at tt, 131 to 140 ps at slow and 56 to 58 ps at fast, from a core-only trial with the clock running. Three things keep it out of the netlist for now. The core grows from 1,513 to 2,497 MOS devices, about 65 % more cost an iteration, which the run-time budget cannot carry. At slow two kit gates take 135 ps, so a kick has only 65 ps to decay before the next close, and a dummy opens about a stage after its close. With the clock running at slow_cold its arm chain cut every first pass short at cell 9 (0 of 5 records whole in the stop sweep), because the chain took the kit latch's slow output (about 290 ps from D to Q) within a stage of each tap; handing off to the latch only after the next cell had decided was worse (first pass cut at cell 3) and was backed out. The version is kept in the history (`git show 46bae8d:spice/delayline.sp`). Its first try, which opened from the close pulse through a flag and a latch (five gates against two), opened 243 to 245 ps after the close, and the kit cells' heavier tap load (6.8 um of gate against 5.4 um) left slow unable to reach 200 ps until the chain inverter on each tap was replaced by the tap's own pulse.

### Latches balanced at mid-supply in the delay deck's ramp
With the floor current, the delay deck aborted at slow_cold during the supply ramp itself (17.6 ns, "timestep too small", naming `clk` or `vtrk`, with KLU too). A dump just before the abort showed every window, parity and dummy latch sitting balanced at mid-supply: nothing reset them while the supply rose, so they all resolved at once. The deck now holds `rst` with the supply until 32 ns and sends one clock pulse through the line at vctrl 1.0 V (22 to 26 ns), which closes every window before vctrl falls to the run's value. The measured edge comes at 60 ns and each run ends by 200 ns.

### A floor too weak
A first floor gave 1.26 ns a stage at 0.3 V at tt, and the deck still aborted at tt while the taps crawled after the edge (at trtol 7 and 1); it ran only with a 0.1 ns step limit or at reltol 1e-4. The floor now gives 0.34 to 1.0 ns a stage at 0.3 V over the corners, and the deck runs at every corner with a 0.5 ns step limit. That limit stays: without it ngspice caps the step at the 5 ps print step.

### Ramp recovery lost on the line with its floor current
In the fresh-clone CI run of commit 8064f0d the ramp bench read 3.818 ps rms against 2 ps (raw error 4.670 ps), and ten of the eleven records stopped one cell short of the cell aimed at, as did four of the six write-read records. The timeline raised `stop` 0.01 ns before c stages after the record's edge, half way between two arm decisions on the old line. The stop sweep on the new line puts the decision of cell c 0.01 ns before to 0.03 ns after c stages at tt, so the aim sat on a decision. The timeline now raises `stop` 0.10 ns after c stages, and every record stopped where aimed, but the row still read 3.458 ps: the stop cells were not the cause (next entry).

### Intervals that drifted with the line's activity
On the line with its floor current the ramp bench missed `ramp_recovery` (3.818 ps rms in the fresh-clone CI run of commit 8064f0d, and 3.458 ps with every stop cell as aimed, commit 39f1e9b). Nearly all of it was the wrap interval, 194.1 ps recovered against 181.0 ps effective. The closes of the running line showed why: after an idle spell the mean interval grew from 200.3 to 201.8 ps over about 15 passes, and the wrap interval fell from about 188 to 172 ps, while it also alternated by about 4 ps from pass to pass. The triangle records are written three passes after an idle spell, but the truth comes from sines 2 to 18 passes into a running segment, so the two measured different lines.

A run of the core alone at tt with the clock running found two causes. Each stage's floor device kicks `vfloor` as its starved node moves, the diode rectifies that ripple, and the node, a 1u diode on the 25 floor gates, took about 10 ns to settle: it fell by 4.7 mV while `pbias` rose by 3.3 mV. And the parity toggles clocked their transmission gates straight from the window latch, whose load then depended on the parity held, so the closes moved with the parity from pass to pass. The floor reference is now ten units of the same devices, so its current density and voltage are unchanged and the node settles within two passes, and each toggle takes its clock through its own two inverters. On the core alone the stage now holds 199.3 to 199.7 ps from the third pass on, and the wrap interval no longer drifts. The ramp bench then met its row again at tt: 1.019 ps rms, with the wrap interval 179.6 ps recovered against 177.8 ps effective (`signoff sim signoff/ringsampler.toml ramp --corner tt`, schematic, commit 4ad476e, 2026-12-21).

### Kick left in the next sample at slow
The kick target (`make kick`, schematic, netlist of commit 5d7d11a, 2026-12-21) trims the channel to 197 and 203 ps at slow and fast, steps the input by the whole range with the clock idle, and compares the first pass, in which every opening cell brings the old level, with the second. At slow a full-range step leaves 2.47 to 2.67 mV in the next sample, against the 0.5 mV that the plan aims at; at fast 0.40 to 0.50 mV. At slow, cell i + 2 opens 63 ps after cell i - 1 closes, only 127 ps before cell i closes, and cell i's slow gate edge turns its switch off about 40 ps before the gate's mid-supply crossing. The dip that the stale charge makes on `vtrk` (3.4 mV for a full-range difference) then has about 85 ps to decay through a hold-node time constant of about 76 ps. Moving the 6 ps across the trim tolerance changes the figure by only 0.2 mV. Not fixed: an earlier opening gains at most 40 ps, so meeting 0.5 mV needs a time constant of about 50 ps at slow (a faster write-gate turn-off and more tracking bandwidth at the top of the range) or a smaller kick. The row it bears on (model_match) comes with the model, which carries the kick as its own term.

Three trials on branch `kick2` (`doc/kick_trials.md`, schematic, 2026-12-21) did not fix it. A 75 fF hold capacitor took the upward step from -2.5 to -1.5 mV at slow 197 ps but left the downward one at +2.1 mV, because the switch at the bottom of the range follows `vtrk` and still catches the dip at the close. A wider opening stack on top of it gave -1.107 mV, mostly because the stack fought the close and made it later, and the opening then came 1 to 3 ps before the close three places back at fast. A stronger closing pull-down gave that margin back and the downward kick with it (+2.264 mV). The downward figure follows the time from the opening to the next close, which the fast corner's break before make bounds while the opening is timed from `qb`.

## Bias and read amplifier

### Bias: vref from the PTAT current alone

The first vref was the multiplier's PTAT current into an rppd resistor. The resistor ratio cancels the sheet resistance, but the voltage still rose with temperature, from 0.315 V at slow_cold to 0.425 V at fast_hot for one sizing. A resistor from the NMOS diode's gate to vss, meant to add a Vgs/R part, only took current from the diode (0.6 uA of 3.3 uA at tt in one sizing) and did not flatten vref. We now make vref with a short PMOS follower at high current density, whose Vsg barely moves with temperature, and an NMOS follower whose Vgs moves with process the same way. vref stays between 0.257 and 0.274 V at every corner.

### Bias: start-up branch never let go

In the first cut the start-up pull-up (W = 0.15u, L = 10u) was stronger than its detector (W = 2u, L = 0.13u), whose gate sits at only 0.25 to 0.37 V in a running multiplier. The start-up node stayed high and kept pushing 0.5 to 4 uA into a multiplier that should carry 3 to 7 uA. The pull-up is now 20u long and the detector 1u long, and the start-up device carries under 1 pA once the multiplier runs.

### Bias and OTA: wide single-finger devices

A single-finger PMOS of W = 48u carried 10 uA where twelve 4u fingers carry 103 uA at the same Vsg, because the kit's PMOS model gives far too little current for very wide single fingers. The NMOS model also changes Vth with finger width, so a 32u single finger did not set the multiplier ratio to 8. Every mirror and ratioed device is now drawn in fingers of the unit width (4u), with ng.

### OTA: too slow at the slow corners

The first OTA (1.5 pF Miller capacitor, input pair in moderate inversion) had 37 MHz GBW at slow and slow_cold and settled a 0.2 V step to 0.1 mV in 25 to 37 ns. The input pair is now wider (weaker inversion, more gm) and the Miller capacitor 0.94 pF, which gives 61 MHz at slow and 79 MHz at tt with 79 degrees of phase margin.

### OTA: output device out of saturation at fast_hot

With L = 0.5u at 1.6 uA per um the output NMOS had under 0.1 mV of Vds - Vdsat at fast_hot with the output at 0.16 V. It is now L = 0.3u at 0.65 uA per um (320u in 80 fingers), which leaves 20 mV at fast_hot and 27 mV or more elsewhere.

### OTA: slow tail after a rising step

A rising step at the input lifts the tail node by about 0.13 V, and the tail's Cgd kicks vbp. The bias diode restores vbp with a time constant of tens of ns, so the rising step took up to 24 ns (slow_cold) to settle to 0.1 mV. A 1.35 pF cap_cmim from vbp to vdd inside the OTA holds vbp, and the step now settles in 12 ns or less at every corner.

## Simulation

### Cold operating point of the line
With vctrl at 0.3 V the operating point did not converge ("timestep too small"), and at other values it took up to 1,800 iterations. Every transient now starts from 0 V with `uic` and the supply ramped in 2 ns, as the chip powers up. The delay bench measures only edges after its clock edge (`td`), because the taps also cross mid-supply while powering up.

### Run time
A time point of the channel costs 40 to 60 ms, because every PSP instance is evaluated at every iteration. With `reltol=1e-4` a write period cost four times as many iterations as with the default `1e-3`, so the channel benches run with `method=gear reltol=1e-3`. The logic's co-simulation doubled the time points of a write period.

### Sessions that settled a supply ramp
Every session ramped the supply from 0 V and then settled for 300 ns (about 150 s at tt), because vref's 3.8 pF sits behind 36 kohm. The channel's operating point converges after all, through dynamic gmin stepping in 500 to 700 iterations (about 15 s), with `rst` and `stop` high and `clk` low, so every analysis now starts from it. A dc sweep for the level search cost 2,700 iterations; a 40 ns transient sweep from the operating point costs a few hundred.

### Trim probes slowed by the record timeline
The first operating-point trim took 13,700 iterations in the power bench against 4,900 alone. Its probes and level search ran while the record timeline's own sources (the gated clock, `stop`, `rst`) had corners at 5 ns and on, and every corner of a PWL source is a breakpoint, even where a behavioural source multiplies it by zero. The timeline now starts at 45 ns, after the level search (40 ns) and the probes (8 ns).

### Reads sampled after the read switch opened
The benches took `out` at the falling `rclk` edge 4.5 cycles into each cell's read, which is 6.25 ns after the logic has opened the read switch and the instant the next bus reset starts. With a piecewise-linear `rclk` the edges were exact and the held bus gave steady values. With a sine `rclk` the logic's input bridge sees each edge only at the next time point, up to 4.5 ns late during the read, and reads of one DC level spread over 6 mV. The ADC instant is now the falling edge of the second read cycle, 18.75 ns after the switch closed and while it is still closed, as the logic's `sample` marks. In a trial at tt with the same trim and records (a DC record and a ramp), the sine clock sampled in the second read cycle read within 0.16 mV of the piecewise-linear clock sampled after the switch opened, except cells 0 and 1 of the DC record (1.3 mV and 0.4 mV); the per-cell line absorbs such offsets.

### The logic's co-simulation slows every run
With the logic in the deck a write period takes about 2.6 times the time points of the channel alone (2,009 against 764 points for the same two periods at tt), and the median step falls from 30 ps to 13 ps. It stays so with every input of the logic's bridge tied low, and with the bridge alone, without the logic. The cause is in ngspice: a deck with any XSPICE device has its `trtol` cut from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in the log) unless the control variable `xtrtol` says otherwise, so an option line cannot undo it and the `trtol` trial of the first read changed nothing. With `xtrtol=7` the same two periods took 764 points with the logic too, but the held values of one DC record then moved by up to 1 mV from cell to cell against the run at 1 (the same pattern with a sine `rclk`, a piecewise-linear one and a 1 ns step limit, so it is the write and hold, not the read's edges), which the write-read row cannot afford. The decks with the logic therefore set `xtrtol=1` in so many words, and their benches are budgeted at that cost.

### Trim probe at slow_cold lost its operating point
The bandwidth bench failed at slow_cold in CI. The first guesses of vctrl had been moved to suit the record benches' trims, which now run at trtol 1, and the bandwidth bench, which trims in its own deck at trtol 7, took the same guesses. Its third probe then landed at vctrl 0.746 V and found no operating point, and every probe after it gave no interval. At slow_cold dynamic and true gmin stepping fail for every probe, with singular-matrix warnings in the delay line (stage 22's inner node `p1` and the PSP noise nodes of stages 16 to 24), so each operating point comes from source stepping, and at 0.746 V that failed too and left every node at NaN. It failed the same way as the first analysis of a fresh session, so it is the vctrl, not the state left by the probe before. An `op` at that vctrl converged, but the transient's own operating point does not start from it, and a probe 2 mV higher converged.

Four fixes were tried and dropped. `reset` before each probe gave the same failure. `.option rshunt=1e12` converged, but the probes then gave 218 ps at 0.72 V against 207 ps, and the delay bench stopped with "timestep too small" at tt. Running a failed probe again 2 mV higher ended the trim, but ngspice exits with 1 after any failed analysis, so the bench still failed. `.nodeset v(xch.vtrk)=0.25` let that probe converge and gave the same probes at tt, but at slow_cold it moved the probe at 0.72 V from 207.29 ps to 207.81 ps and left vtrk above 0.15 V at the start of the level search, so the search found no level; the nodeset led Newton to another solution there.

The first guesses are now kept by trtol: the record benches' trims start from the guesses at trtol 1, and bandwidth and power from the earlier guesses at trtol 7, under which every corner of both converged in CI and again in a run of each corner. The operating point of the channel at slow_cold thus still fails at some values of vctrl, and mismatch sample 3 of the bandwidth bench failed the same way once (pending: mismatch_samples).

With the floor current in the line the operating point at slow_cold failed again, at vctrl 0.56 to 0.61 V, which is where the 200 ps point now lies, so no choice of guess could avoid it. `.option rshunt=1e12` now lets it converge there and moves a stage by 0.27 ps at slow_cold and 0.013 ps at tt, since the starving currents are no longer in deep subthreshold; `itl1`, more gmin and source steps, a larger `gmin` and `rshunt=1e15` did not help (`doc/results.md`).

### Ramp recovery against a truth that moved from pass to pass
The first ramp bench wrote one ramp crossing the range in 6.5 ns, so 1 mV of pedestal curvature became 30 ps, and `ramp_recovery` read 7.2 ps rms. Triangle records with 1.6 ns slopes, each cell read through its own three-level curve, brought it to 2.33 ps against a truth from 600 MHz quadrature sines averaged over three passes. That truth moved by 1 to 4 ps between its passes at reltol 1e-3 and 1e-4 alike, so it was the circuit: a cell's effective instant moves with the level and slope it samples, and three passes met the sine at phases only 0.08 period apart. With nine passes of each sine at 586 MHz, whose eight settled passes meet it at phases an eighth of a period apart, the same triangles met the truth within 1.02 ps rms.

### Dummy windows opened late behind buffered flags
To keep long wires off each cell's `qb` and closing pulse, the dummy windows were given copies of them through gates of their own, and every copy made the dummies open late. Through a NOR4 of inverted copies and an inverter, whose opening edge rose through four PMOS in series, a dummy opened up to 220 ps after the close that releases it, and 10 closes of the write-read records at tt had two capacitors on `vtrk` instead of three. Through two small inverters from `qb` into the dummies' NAND4 every close at tt had three, but the dummies opened 117 to 187 ps after the last close before them, against 43 to 64 ps with `qb` read straight. Through one inverter of 1u from the open flag they opened 120 to 197 ps after it at tt, and at slow_cold 12 closes had two capacitors: the dummy of the first blocked slot opened about 5 ps after the close at which it had to be open already. A NOR4 of buffered closing pulses with 4u PMOS in place of 1u, in case the reset outlasted the set of the class's next slot, changed nothing there. The dummy windows read each cell's `qb` and closing pulse straight again, as before, so those wires still hang on timing nodes in the drawn core.

### The drawn line is three times slower than its schematic
The first drawn core puts NMOS on one side of each column and PMOS on the other, with one Metal3 track a net between them, so every gate input and output crosses the track area on a Metal2 or Metal4 stub. Extracted, each tap carries 60 to 75 fF and each starved node about 22 fF, mostly coupling between a gate's own input and output stubs, against the 3.5 fF of wire the stage was sized for. On the extracted core of commit c6de3f2 the stage takes 436 ps at 1.0 V at slow (132 ps on the schematic) and 1,908 ps at 0.3 V at tt (619 ps), and with tracks and channels spaced wider (660 and 840 nm against 420 and 600 nm) 424 ps and 1,953 ps, so the track pitch is not the cause. The fix is a column drawn as gates, with the N and P devices of a gate on one poly line and their output joined on Metal1, so that only the nets that leave a gate reach the tracks; until then the channel benches simulate the schematic core.

### The first extraction did not finish
Magic's extraction of the first drawn core gave 22,900 capacitors, 21,900 of them couplings between two signal nets, and the delay bench on it ran for over 40 minutes at tt without finishing its first transient (6 minutes on the schematic). `layout/reduce.py` now merges the parallel fingers of a device into one instance with `m` and takes every coupling under 1 fF to vss at both of its ends, which keeps each net's capacitance and the Miller effect of the larger couplings (about 3,200 of them); the delay bench on the reduced netlist ran in about 14 minutes at slow, and the core's own bench at 1.0 V takes about 3 minutes of transient analysis a corner in CI.

### The drawn core's windows do not close with the clock running
The extracted core alone, driven as the channel drives it (clock running, `stop` released), samples at no corner: no write window opens and closes in a pass, and at fast_hot cell 0's window opens and stays open. A single clock edge sent down the idle line at 0.3 V does open and close every window in turn. The core's own delay bench follows one edge along the taps and measures only their intervals, so CI did not show it. The likely cause is the closing pulses, which reach their latches weakly on the drawing. The fix is the same redraw of the column as gates, and the channel benches stay on the schematic core until the redrawn core samples.
