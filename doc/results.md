# Runs made outside CI

Longer runs that CI does not repeat are make targets. Their results are kept here with the run that made them. Every figure is from the schematic netlists (no block is drawn yet).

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
