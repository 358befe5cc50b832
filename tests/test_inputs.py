import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/blocks/inputs.sp"
LINES = re.compile(r"^(PDI|PDB|trim[0-2]_[ct])$")
SIZE = re.compile(r"\b([wl])=(\S+)")


def statements(text):
    """SPICE statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def gated(statement):
    """(device, model, gate, w, l) of a MOS instance, or None."""
    words = statement.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sg13_"):
        return None
    sizes = dict(SIZE.findall(statement))
    return words[0], words[5], words[2], sizes.get("w"), sizes.get("l")


def circuit_loads(folder):
    """Every device of the other blocks whose gate is on PDI, PDB or a trim line."""
    found = set()
    for path in sorted(folder.glob("*.spice")):
        if path.stem in ("inputs", "keireg"):
            continue
        for statement in statements(path.read_text()):
            device = gated(statement)
            if device and LINES.match(device[2]):
                name, model, gate, width, length = device
                found.add((f"X{path.stem}_{name[1:]}", model, gate, width, length))
    return found


def bench_loads(text):
    section = text.split("* --- Loads")[1].split(".control")[0]
    return {device for device in map(gated, statements(section)) if device}


def test_statements_join_continuations_and_drop_comments():
    text = "* title\nXa d g s b sg13_hv_nmos w=1u $ note\n+ l=2u\n\nVb x 0 1\n"
    assert statements(text) == ["Xa d g s b sg13_hv_nmos w=1u l=2u", "Vb x 0 1"]


def test_gated_reads_model_gate_and_size():
    assert gated("Xoff drive PDI VSS VSS sg13_hv_nmos w=0.3u l=1u ad=0.1p") == ("Xoff", "sg13_hv_nmos", "PDI", "0.3u", "1u")
    assert gated("Xr a b VSS rhigh w=0.5u l=20u b=0") is None


def test_bench_loads_are_the_blocks_switches():
    loads = bench_loads(BENCH.read_text())
    expected = circuit_loads(ROOT / "circuits")
    assert expected, "no device of the other blocks is gated by PDI, PDB or a trim line"
    assert loads - expected == set(), "the bench loads lines with devices the blocks do not have"
    assert expected - loads == set(), "the bench leaves out devices that the blocks hang on these lines"


def test_a_missing_load_is_seen(tmp_path):
    (tmp_path / "ptat.spice").write_text("Xarm_pd arm_n PDI VSS VSS sg13_hv_nmos w=1u l=0.5u\n"
                                         "Xkick_en kick_s PDI VIN VIN sg13_hv_pmos w=1u l=0.5u\n")
    bench = "* --- Loads\nXptat_arm_pd 0 PDI 0 0 sg13_hv_nmos w=1u l=0.5u\n.control\n"
    assert circuit_loads(tmp_path) - bench_loads(bench) == {("Xptat_kick_en", "sg13_hv_pmos", "PDI", "1u", "0.5u")}


def test_bench_without_loads_section_fails():
    with pytest.raises(IndexError):
        bench_loads("Xin VINB 0 PD inputs\n.control\n")
