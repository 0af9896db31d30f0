Design review
=============

The plan was reviewed before design work by reading and hand calculation. A
second reading of the plan against the specification added the cases S1 to
S4. Each finding below keeps its failing case, how serious it is, the fix now
in the design, and the test or run that covers it. "Pending" means the part
is not built yet and the case stands on the list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The rule "par(j) differs from par(j+1)" names two cells after a stop at
       cell 6, and a stop in the first pass after ``rst`` reads cells that were
       never written.
     - serious
     - Stop cell j = (count of parities equal to par0) - 1, a flag for any word
       that is no thermometer code, and a set-only ``wrap`` flag.
     - ``tests/test_decoder.py`` (every stop cell, both parity polarities,
       every first-pass word, all 65,536 words); the logic's testbench
       ``make rtl-test``.
   * - R2
     - An arm latch clocked by the tap that opens the window gives a runt
       window for a stop inside its aperture.
     - serious
     - The arm latch of cell i is clocked by tap i. The window latch takes its
       decision a stage later, and the window opens on the close of cell
       i-3, about three stages after tap i, so a late decision inside the set
       pulse still opens the window at its usual instant.
     - ``make stop-sweep``: a stop swept across one stage delay in the
       channel, every record whole at tt. Result in ``doc/results.md``.
   * - R3
     - The tap edge that closes cell i opens cell i+4, whose stale charge
       kicks cell i+1 200 ps later.
     - serious
     - Break before make: each window opens a gate after the close of the cell
       three places back (see R30). The tracking path is sized for the kick's
       decay.
     - The bandwidth bench's held sines at every corner; ``writeread`` prints
       how much of the record before's level each first pass holds, kick and
       buffer memory together, at every corner; sine600 (pending).
   * - R4
     - A model with tap-edge intervals, one pole and a constant pedestal
       misses the transistors by over 3 mV at 600 MHz.
     - serious
     - Effective instants from ramps, a pole and a delay per cell, a pedestal
       line per cell and a kick term.
     - Comes with the model (pending: sine600).
   * - R5
     - Mismatch is drawn per instance in netlist order, so a deck with other
       devices gives the same transistor another draw.
     - serious
     - Every trim and every parameter is measured on the unchanged channel
       netlist inside the bench's own ngspice session.
     - Comes with the model (pending: sine600, calib). The command benches
       trim on the unchanged channel netlist. Icarus runs once an ngspice
       session, so the benches with the logic trim in a first session and run
       the records in a second one with the channel's devices in the same
       order; that both draw the same mismatch is to be shown once samples
       run (pending: mismatch_samples).
   * - R6
     - ``.ac`` at the operating point has no tracking cell, so f3db has no
       value.
     - serious
     - Held amplitude of sines written through the real sampling at the
       trimmed vctrl.
     - ``bandwidth`` bench at every corner.
   * - R7
     - At vctrl 0.3 V a running clock aliases or is swallowed, so the interval
       at 0.3 V cannot be measured on a periodic clock.
     - serious
     - The delay bench and every trim launch a single clock edge held high.
     - ``delay`` bench at every corner, slow_cold and fast_hot included.
   * - R8
     - Bisection trims cost 70 to 300 core-minutes and the run went over
       budget.
     - serious
     - Secant on log(interval) from a first guess for the corner and 40 mV
       above it, at most six
       single-edge probes (three at typical), the level search folded into
       the first probe, clocks held still during the hold.
     - The CI run's core-minutes, recorded in the README. Still over budget
       (pending: run_time).
   * - R9
     - After ``stop`` the last samples close with fewer capacitors on
       ``vtrk`` and lag by a stop-dependent amount.
     - serious
     - A blocked cell's window opens one of four dummy capacitors of C_h's
       size, one for each class i mod 4.
     - ``ramp`` bench over eight stop cells (its row is not met yet:
       7.2 ps rms at tt).
   * - R10
     - Scoring the calibration against tap edges ignores each cell's own
       turn-off delay.
     - serious
     - Effective instants are the truth.
     - ``ramp`` bench (effective instants from the hold capacitors); calib and
       sine600 pending.
   * - R11
     - The ADC sampled on the edge that also opened the next read.
     - minor
     - ``bus_rst`` and ``rd`` change on opposite edges, the ADC samples on the
       falling edge of the second read cycle.
     - ``make rtl-test``; ``writeread``.
   * - R12
     - Falling edges drift along the line, so a window made as
       tap(i) AND NOT tap(i+4) closes early.
     - minor
     - Windows are set-reset latches timed by rising-edge pulses only.
     - ``delay`` and ``writeread`` at slow_cold and fast_hot.
   * - R13
     - The noise budget left out the bus while reading and vbn noise.
     - minor
     - Both terms are in the estimate, and vbn is filtered in the buffer.
     - ``noise`` bench.
   * - R14
     - A vref that follows vdd puts the OTA input near 0.16 V at slow_cold.
     - minor
     - vref is a current into rppd; the OTA's output stage is checked at
       0.16 V.
     - ``writeread`` and ``ota`` at slow_cold.
   * - R15
     - The model ran no DC records, while each pedestal must be known to
       about 90 uV.
     - minor
     - 200 DC records per level in the model.
     - Comes with the model (pending: calib).
   * - R16
     - A fault in the write-gate driver stops reaching the run once the core
       is extracted.
     - minor
     - The model's planted fault goes in the buffer.
     - Comes with the model (pending: the buffer fault on model_match).
   * - S1
     - With the clock running, releasing ``stop`` after ``rst`` while the edge
       is between cells 9 and 10 lets cells 10 to 15 write first, so the
       parity word and ``wrap`` lie.
     - serious
     - A cell's arm latch takes ``not stop and armed(i-1)``, and cell 0 takes
       ``not stop and not rst``. Writing can only start at cell 0 and runs on
       in order. ``rst`` is needed before each acquisition.
     - Every channel bench releases ``stop`` with the clock running; the
       decoded word of every record is checked in ``writeread`` and
       ``ramp``. Five records in a row with the clock running, stop swept
       across one stage: ``make stop-sweep``, all whole at tt
       (``doc/results.md``). An earlier, slower chain cut the first passes
       short at slow, and the present one is shown with the clock running at
       tt only, so the benches release stop with the clock idle (pending:
       arm_chain_running_clock).
   * - S2
     - A DC write-read bench keeps the input at the held level, so the write
       switch leaks nothing during the hold.
     - serious
     - The write-read bench moves the input to the far end of the range for
       the hold and read, and judges every read with one line per cell.
     - ``writeread`` at every corner. At fast_hot the row is not met yet
       (9.6 mV, of which up to 3.4 mV at the hold is this leakage).
   * - S3
     - Cells 0 to 3 are opened by the next clock edge, so at a slow trim they
       open before cells 12 to 15 close.
     - serious
     - Each cell's window opens only after the close of the cell three places
       back (R30), which at a slow trim means cells 0 to 2 wait for cells 13
       to 15 of the previous edge. The set is latched, so an opening held
       back is not lost.
     - ``ramp`` and ``writeread`` (every cell written in every record); the
       trim keeps the interval within 3 ps of 200 ps. The kick at both ends
       of the trim tolerance is not measured yet (pending: kick_trim_ends).
   * - S4
     - With equal cells a bus-reset residue looks like a gain change, and
       swapped read lines pass.
     - serious
     - The write-read bench also writes a ramp at every corner and holds each
       cell to the input it sampled, taken from its own hold capacitor.
     - ``writeread`` (``ramp_error_mv``) at every corner.
   * - R17
     - A ramp crossing the 0.2 V range in 6.5 ns (0.03 mV/ps) turns 1 mV of
       pedestal curvature into 30 ps, and ``ramp_recovery`` read 7.2 ps rms.
     - serious
     - Triangle records whose slopes cross the range in 1.6 ns, each cell's
       read corrected by its own quadratic curve from three DC records, and
       only pairs on the settled straight part of a slope.
     - ``ramp`` bench at tt; ``tests/test_triangle.py`` and
       ``tests/test_timing.py`` (planted intervals on partial triangle
       records in both cell orders, an off-centre triangle with curvature).
   * - R18
     - A channel bench cost 30 to 40 minutes at one corner and CI 238
       core-minutes.
     - serious
     - Sessions start from the operating point, only ``writeread`` and
       ``ramp`` read back, rclk is a sine, bandwidth uses behavioural sine
       segments of one or two line periods.
     - CI's printed core-minutes and each bench's measured minutes in the
       README; the cost of each phase in ``doc/results.md``.
   * - R19
     - At reltol = 1e-3 a stage measured 172.3 ps (gear) and 186.0 ps
       (trapezoidal) against 169.0 ps at 1e-4.
     - serious
     - Every bench names its method and tolerance; a row under 3 % margin
       runs at 1e-4; the delay figure at both tolerances is recorded once.
     - ``delay`` bench; ``doc/results.md``.
   * - R20
     - Hold leakage at fast_hot was judged far under 1 mV, but the
       transistors showed up to 3.4 mV and ``write_read`` read 9.6 mV.
     - serious
     - The buffer became a flipped follower (its current no longer moves
       with vtrk) and the hold capacitor grew to 108 fF; the row's
       definition is unchanged.
     - ``writeread`` at every corner.
   * - R21
     - On a fresh machine ``make test`` stopped with "No module named
       pytest", because only ``.ci/run`` made the venv.
     - serious
     - ``make`` and ``make test`` set up ``build/venv`` themselves.
     - ``.ci/run`` in a fresh clone, which only calls ``make test``.
   * - R22
     - The arm chain was shown with a running clock at tt only, and users run
       the clock all the time.
     - serious
     - Stop sweep with the clock running at slow_cold and fast_hot; benches
       release stop with the clock running once that passes.
     - ``make stop-sweep CORNER=...``; results in ``doc/results.md``. With
       the chain that bypasses the latches every record is whole at
       slow_cold, tt and fast_hot, but a release 50 to 250 ps before an edge
       at slow_cold still arms cells behind an unarmed cell 0, so the benches
       release stop with the clock idle (pending: arm_chain_running_clock). A
       latch on the chain into cell 0, held while tap 12 is high, removes
       that at slow_cold, tt and fast_hot and waits on branch ``golatch``.
   * - R23
     - About 1,500 transistors drawn one by one by script is not a short
       script, and LVS of hand-wired gates would take the rest of the
       project.
     - serious
     - Column logic from the kit's standard cells, switches, capacitors and
       starved stages from PCells.
     - The kit's cells were tried and dropped (2,497 devices against 1,513,
       and two of their gates take 135 ps at slow). ``layout/core.py`` draws
       every transistor from the schematic instead, block by block, and
       ``signoff run signoff/core.toml`` passes DRC and LVS on the whole
       core (2,179 devices, with fingers) and catches the planted fault
       (a hold capacitor drawn 8 um square). Drawn this way each gate's input
       and output cross a track area, and the extracted line is three times
       slower than the schematic (pending: core:spec:interval_at_1v0).
   * - R24
     - After a triangle's turning point the held value is off the settled lag
       by 2 tau exp(-dt / tau) on both slopes, and a truth taken from the same
       held values carries the same bias.
     - serious
     - Pairs at least 6 tau after a turning point; the truth from two
       sines in quadrature on the hold capacitors, written but not read, at
       586 MHz so that their eight settled passes meet the sine at phases an
       eighth of a period apart (a cell's instant moves with the level and
       slope it samples, by 3 to 4 ps rms from pass to pass).
     - ``ramp`` bench; ``tests/test_timing.py`` (a pair within 6 tau left
       out, and the bias it would bring).
   * - R25
     - Four triangle records give about 20 pairs against the 32 needed, and
       stop cell 15 never shows the wrap interval.
     - serious
     - Eight records from a table of phases and stop cells, every interval on
       two rising and two falling slopes; a missing interval is an error that
       names it.
     - ``tests/test_triangle.py`` (the table's coverage, an interval on one
       slope only); ``ramp`` bench.
   * - R26
     - Rebuilt from measured costs, the bench table came to about 350
       core-minutes against 200.
     - serious
     - A budget of 200 core-minutes with each bench's measured minutes in the
       README, write-only records for the model, the read made cheaper.
     - CI's printed core-minutes.
   * - R27
     - Wires up to 150 um long on timing nets make cell 0 close about 150 ps
       late at slow.
     - serious
     - Every net that leaves a column leaves through its own buffer.
     - In the schematic the chain latch into cell 0 takes copies of cell
       12's arm clock through inverters of their own. Buffered copies of the
       closing pulses and of ``qb`` for the dummy windows opened the dummies
       too late (``doc/failures.md``), so the dummies read them straight, and
       the closing pulses, the set pulses and the chain leave a column
       unbuffered.
       The columns are drawn alike at one pitch, and the taps take the
       channel's first tracks. The delay bench prints the spread of the
       closing edges on the schematic (16.94 ps at 1.0 V at tt in CI); on the
       extracted core no cell opened in that bench's pass, and the closing
       pulses from the tails reach their latches weakly (pending:
       core:spec:interval_at_1v0). The class lines run as plain tracks, not
       as a shifting bus.
   * - R28
     - Cell 15's instant carries about 70 ps of step error at 1e-3, and a
       0.5 ps change of the per-stage error moves it 10 ps.
     - serious
     - The model's sessions at 1e-4, parameters and compared record from one
       transient.
     - Comes with the model (pending: sine600, calib).
   * - R29
     - The kit's low-transparent latch takes about 290 ps from D to Q at slow,
       so an arm chain through sixteen of them falls behind the clock.
     - minor
     - The chain's fast path stays outside the latch: one AOI22 or OAI22 a
       cell, about 105 ps at slow_cold against a 198 ps stage.
     - ``make stop-sweep CORNER=slow_cold`` (every record whole). The
       column keeps its own AOI22 and OAI22, drawn from the schematic, since
       the kit's cells were not used.
   * - R30
     - A window opened five gates after its tap, so the opening of cell i+3
       landed 58 ps before the close of cell i at fast and 36 ps before that
       of cell i+1 at slow.
     - serious
     - Each write-gate driver waits for the close of the cell three places back
       and opens a gate after it. The window latch is set from the tap after
       the arm tap, early enough that this close opens the window at every
       corner. The interlock on the cell four places back is gone.
     - ``bandwidth`` prints every cell's open-after-close at every corner and
       fails if one is not positive: 35 ps at tt, 61 ps at slow and slow_cold,
       21 ps at fast and fast_hot (schematic, 2026-12-20). ``make kick``
       measures the kick left in the next sample at both ends of the trim
       tolerance: 2.34 to 2.52 mV at slow and 0.47 to 0.52 mV at fast for a
       full-range step, against 0.5 mV aimed at (schematic, netlist of commit
       39f1e9b; three trials in ``doc/kick_trials.md``; pending:
       kick_trim_ends). sine600 (pending).
   * - R31
     - A blocked cell's dummy opens from tap i+2 through six gates while cell
       i-3 closes from tap i+3 through three, so after a stop some samples
       close with four capacitors on ``vtrk`` and a stale kick.
     - serious
     - Each dummy's driver is the cells' write-gate driver, held until no
       cell of the class of cell i-3 is open (a NAND4 of their qb), so it
       opens a gate after that close, as a cell does.
     - ``writeread`` at every corner prints every dummy's opening against the
       last close before it and the number of capacitors on ``vtrk`` at every
       close of its records, and fails on any count but three: three at every
       close, openings 27.5 to 71.8 ps after the close at the least (CI of
       commit a2249a2).
   * - R32
     - Released 50 to 250 ps before a clock edge at slow_cold, ``stop`` armed
       cells behind an unarmed cell 0, and every record until the next
       ``rst`` was lost or misordered.
     - serious
     - The chain into cell 0 passes a latch held while tap 12 is high; the
       record benches release ``stop`` half way through a running clock
       period.
     - ``make stop-sweep`` at slow_cold, tt and fast_hot; every record of
       ``writeread`` and ``ramp`` decodes its stop cell with the clock running.
   * - R33
     - At 1.0 V a stage took 177 ps at slow, and about 3.5 fF of tap wire
       would use up the rest of the 200 ps.
     - serious
     - Wider starved switches and restoring inverters: about 132 ps at slow on
       the schematic and about 150 ps with 3.5 fF on every tap.
     - ``delay`` at every corner; ``make curve`` prints the curve and its
       tuning gain; the extracted core's row comes with the layout.
   * - R34
     - The write-read line passes through its own end records, so only the
       middle record tested the write path.
     - serious
     - Each cell's line from end records held at their own level; the
       quarter, middle and three-quarter levels each held 1 us against the
       far end.
     - ``writeread`` at every corner.
   * - R35
     - Step control moved the delay figures more than their margins (188.8
       against 198.0 ps a stage at slow for trtol 1 and 7).
     - serious
     - A converged setting found once at slow and fast: trtol 1 at reltol
       1e-3 is within 1 % of trtol 1 at 1e-4; the delay rows and the record
       benches' trims run at it.
     - ``doc/results.md`` (converged time step); ``delay``.
   * - R36
     - At 0.3 V a stage took 3 to 96 ns in deep subthreshold, where every
       abort of the delay deck happened, and the control's gain was
       exponential.
     - serious
     - A floor current beside each starving device, from a long PMOS into a
       diode inside the line: 0.3 V gives 337 ps at fast_hot and 1014 ps at
       slow_cold.
     - ``delay`` at every corner; ``make curve`` and ``doc/delay_curve.png``.
