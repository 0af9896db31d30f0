"""Each block's shortest bench at the crossings that the specification's ranges
allow, outside signoff and CI: slow and cold, fast and hot at the low supply,
and the passives at the other extreme from the transistors.

Run through `make crossed`; it prints one line a corner and bench, and the
results are kept in doc/results.md.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import measure, session  # noqa: E402

# name: (MOS, res and cap, vdd, temperature)
CROSSINGS = {
    "ss_cold": ("ss", "wcs", 1.08, 0),
    "ff_hot_low_supply": ("ff", "bcs", 1.08, 85),
    "ss_passives_best": ("ss", "bcs", 1.08, 85),
    "ff_passives_worst": ("ff", "wcs", 1.32, 0),
}
# the shortest bench of each block: bias, read amplifier, core, buffer with the cells
BENCHES = ["startup", "ota", "delay", "noise"]
CORNER_LINES = {
    "mos": re.compile(r"(cornerMOSlv\.lib) mos_\w+"),
    "res": re.compile(r"(cornerRES\.lib) res_\w+"),
    "cap": re.compile(r"(cornerCAP\.lib) cap_\w+"),
    "dio": re.compile(r"(cornerDIO\.lib) dio_\w+"),
}


def crossing_header(template, process, passives, vdd, temp):
    """The typical header with its corner libraries, temperature and supply replaced."""
    text = CORNER_LINES["mos"].sub(rf"\1 mos_{process}", template)
    text = CORNER_LINES["res"].sub(rf"\1 res_{passives}", text)
    text = CORNER_LINES["cap"].sub(rf"\1 cap_{passives}", text)
    text = CORNER_LINES["dio"].sub(rf"\1 dio_{process}", text)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
    for needed in (f"mos_{process}", f"res_{passives}", f".temp {temp}", f".param vdd={vdd}"):
        if needed not in text:
            raise SystemExit(f"crossed: the header has no line for {needed}")
    return text


def main():
    typical = session.standalone("crossed", "tt")
    template = typical.header.read_text()
    failures = 0
    for corner, (process, passives, vdd, temp) in CROSSINGS.items():
        for bench in BENCHES:
            folder = typical.folder / corner / bench
            folder.mkdir(parents=True, exist_ok=True)
            body = (session.root() / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
            deck = folder / f"{bench}.sp"
            deck.write_text(f"* {bench} at {corner}\n"
                            + crossing_header(template, process, passives, vdd, temp)
                            + f".include {typical.netlist}\n" + body)
            try:
                log = measure.run_ngspice(deck, folder)
                figures = measure.parse_figures(log)
                shown = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
            except (measure.NgspiceError, ValueError) as error:
                failures += 1
                shown = f"FAILED: {str(error).splitlines()[0]}"
            print(f"{corner:18s} {bench:8s} {shown}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
