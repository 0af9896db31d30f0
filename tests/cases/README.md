# Test inputs written by the project

| File | What it is |
|---|---|
| `ramps_time_order.txt` | Generated, not measured: ramp records sampled at the planted intervals of `tests/conftest.py` by its `ramp_records()`, and written in time order with `ringsampler.records.write`. Four rising ramps (stop cells 3, 7, 11 and 15) and four falling ones (1, 5, 9 and 13). `test_committed_time_order_file` reads it back and recovers the planted intervals. |
| `rc_wrdata.sp` | A hand-written RC deck that the measurement tests run through ngspice, for `run_ngspice` and `read_wrdata`. |
| `readout_cosim_demo.sp` | A hand-written deck that drives the readout logic through its bridges in ngspice and prints when `rd0`, `rd1` and `bus_rst` rise. |
