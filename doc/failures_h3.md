# Failures met on the readout logic

## Testbench did not compile on a port named `cell`

The reference model's output was first called `cell`, which Icarus rejects with a syntax error, because `cell` is a Verilog configuration keyword. It is now called `stop`.

## Function outputs in Icarus

Icarus 13 accepts only input ports on a function, so the decoder of the reference model could not return the stop cell and the valid flag through outputs. It is a task now.

## Unknown outputs reported while every bit was known

The reset check first used `$isunknown` on a concatenation of all outputs. After an output changed, Icarus 13 returned 1 for that concatenation although every bit was 0 or 1, and the bench reported about 10,000 unknown outputs on a correct design. The check now takes the reduction XOR of the outputs, which is X exactly when some bit is X or Z.

## Partial sensitivity warnings from always_comb

The stop cell decode was first an `always_comb` loop over bit selects of `par`, and Icarus warned that constant selects in `always_*` processes are not fully supported. It is now three continuous assignments using `$countones`, which give no warning in Icarus and synthesise in Yosys.

## Summary line hidden behind $fatal

Icarus prints the location and time of a `$fatal` after its message, so a summary printed before `$fatal` was not the last line. The testbench prints `N passed, M failed` from a `final` block, which runs after `$fatal` and still leaves the exit code at 1.
