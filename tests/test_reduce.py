import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

CASE = ROOT / "tests" / "cases" / "extracted_small.spice"


def reduced(keep=1e-15):
    out, kept, nets = reduce.reduce(reduce.joined(CASE), keep, "vss")
    return out, kept


def ground(out):
    caps = {}
    for line in out:
        words = line.split()
        if words[0].startswith("Cg"):
            caps[words[1]] = reduce.value(words[3])
    return caps


def test_fingers_merge_with_drain_and_source_swapped():
    out, _ = reduced()
    nmos = [line for line in out if "sg13_lv_nmos" in line]
    assert len(nmos) == 1
    assert nmos[0].endswith("m=2")


def test_lone_devices_and_capacitors_stay():
    out, _ = reduced()
    assert sum("sg13_lv_pmos" in line and "m=" not in line for line in out) == 1
    assert sum("cap_cmim" in line for line in out) == 1


def test_small_coupling_goes_to_ground_at_both_ends():
    out, kept = reduced()
    assert kept == 1
    caps = ground(out)
    assert abs(caps["a"] - 1.6e-15) < 1e-20
    assert abs(caps["y"] - 0.7e-15) < 1e-20
    assert "b" not in caps


def test_every_net_keeps_its_capacitance():
    out, _ = reduced(keep=1.0)
    caps = ground(out)
    assert abs(caps["y"] - (0.4 + 2.5 + 0.3) * 1e-15) < 1e-20
    assert abs(caps["b"] - 2.5e-15) < 1e-20
