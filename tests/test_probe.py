# ------------------------------------------------------------------------------
# test_probe.py  loop probe netlist against the regulator top
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# The probe names the top's ground 0 and splits FB at the loop opening.
GROUND = {"VSS": "0"}
SPLIT = {"FB": {"FBAMP", "FBTAP"}}


def logical_lines(text):
    """Lines without comments, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def cells_defined(paths):
    names = set()
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def instances(lines, cells):
    """Instance name to (cell, nets) for every instance of one of the cells."""
    found = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and words[-1].lower() in cells:
            found[words[0].upper()] = (words[-1].lower(), [net.upper() for net in words[1:-1]])
    return found


def top_instances(path, name, cells):
    lines = logical_lines(Path(path).read_text())
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    assert heads, f"{path} defines no subcircuit {name}"
    body = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    return instances(body, cells)


def differences(top, probe):
    """What the probe's block instances do otherwise than the top's."""
    problems = [f"{name} is missing from the probe" for name in sorted(top.keys() - probe.keys())]
    problems += [f"{name} is not in the top" for name in sorted(probe.keys() - top.keys())]
    for name in sorted(top.keys() & probe.keys()):
        cell, nets = top[name]
        probe_cell, probe_nets = probe[name]
        if cell != probe_cell:
            problems.append(f"{name} is a {probe_cell}, the top's a {cell}")
            continue
        if len(nets) != len(probe_nets):
            problems.append(f"{name} has {len(probe_nets)} nets, the top's {len(nets)}")
            continue
        for position, (net, probe_net) in enumerate(zip(nets, probe_nets), 1):
            if probe_net in SPLIT.get(net, ()):
                continue
            if probe_net != GROUND.get(net, net):
                problems.append(f"{name} pin {position} is on {probe_net}, the top's on {net}")
    used = {net for _, nets in probe.values() for net in nets}
    for net, halves in SPLIT.items():
        if any(net in nets for _, nets in top.values()) and not halves <= used:
            problems.append(f"the probe does not split {net} into {' and '.join(sorted(halves))}")
    return problems


def probe_instances(path, cells):
    return instances(logical_lines(Path(path).read_text()), cells)


# the regulator

def test_probe_follows_top():
    blocks = [path for path in (ROOT / "circuits").glob("*.spice") if path.name != "keireg.spice"]
    cells = cells_defined(blocks)
    top = top_instances(ROOT / "circuits" / "keireg.spice", "keireg", cells)
    probe = probe_instances(ROOT / "benches" / "regulator_probe.inc", cells)
    assert top, "the top has no block instances"
    assert differences(top, probe) == []


# known answer

def test_case_top_is_read_whole():
    cells = cells_defined([CASES / "probe_blocks.spice"])
    top = top_instances(CASES / "probe_top.spice", "demo", cells)
    assert top == {
        "XREF": ("refblock", ["VIN", "VSS", "PD", "REF"]),
        "XAMP": ("ampblock", ["VIN", "VSS", "REF", "FB", "VOUT", "PD"]),
        "XDIV": ("divblock", ["VOUT", "VSS", "FB"]),
    }


def test_case_split_probe_passes():
    cells = cells_defined([CASES / "probe_blocks.spice"])
    top = top_instances(CASES / "probe_top.spice", "demo", cells)
    probe = probe_instances(CASES / "probe_split.inc", cells)
    assert sorted(probe) == ["XAMP", "XDIV", "XREF"]
    assert differences(top, probe) == []


def test_case_swapped_probe_fails():
    cells = cells_defined([CASES / "probe_blocks.spice"])
    top = top_instances(CASES / "probe_top.spice", "demo", cells)
    probe = probe_instances(CASES / "probe_swapped.inc", cells)
    assert differences(top, probe) == [
        "XDIV is missing from the probe",
        "XAMP pin 3 is on FBAMP, the top's on REF",
        "XAMP pin 4 is on REF, the top's on FB",
        "the probe does not split FB into FBAMP and FBTAP",
    ]
