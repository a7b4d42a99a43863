"""Netlist structure tests"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
BLOCKS = ["amris_bias", "amris_ota", "amris_output", "amris_mirror", "amris_core", "amris_limit", "amris",
          "amris_shift", "amris_rtrim", "amris_trim"]
PORTS = {
    "amris_bias": "vdda vssa vbn vbnc vbp vbpc vbpo",
    "amris_ota": "vdda vssa inp inn out fold vbn vbnc vbp vbpc",
    "amris_output": "vdda gate vbpo res",
    "amris_mirror": "vdda gate vbpo i10 i1",
    "amris_core": "vdda vssa vref fb res i10 i1 gate vbn vbnc vbp vbpc vbpo",
    "amris_limit": "vdda vssa gate vbn vref",
    "amris": "vdda vssa vref rext i10 i1",
    "amris_shift": "vdda vssa vddd in sel selb",
    "amris_rtrim": "vdda vssa vddd res fb trim0 trim1 trim2 trim3 trim4 trim5 trim6",
    "amris_trim": "vdda vssa vddd vref i10 i1 trim0 trim1 trim2 trim3 trim4 trim5 trim6",
}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim", "cparasitic"}
KIT_MAX_LENGTH_UM = 10.0
KIT_MAX_FINGER_WIDTH_UM = 10.0


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(block):
    lines = logical_lines(CIRCUITS / f"{block}.spice")
    header = lines[0].split()
    assert header[0].lower() == ".subckt" and header[1] == block
    assert lines[-1].split()[0].lower() == ".ends"
    return header[2:], lines[1:-1]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def micrometres(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    assert match, f"size {value} is not in um"
    return float(match.group(1))


@pytest.mark.parametrize("block", BLOCKS)
def test_ports_are_the_plan(block):
    ports, _ = subcircuit(block)
    assert " ".join(ports) == PORTS[block]


@pytest.mark.parametrize("block", BLOCKS)
def test_blocks_are_kit_devices_and_own_blocks(block):
    _, body = subcircuit(block)
    for line in body:
        words = line.split()
        # every element is a subcircuit instance, never an ideal source, switch or amplifier
        assert words[0][0] in "xX", f"{block}: {line}"
        target = [word for word in words[1:] if "=" not in word][-1]
        assert target in KIT_DEVICES or target in BLOCKS, f"{block}: {line}"
        if target in BLOCKS:
            assert "m" not in parameters(words), f"{block}: m= on own block: {line}"


@pytest.mark.parametrize("block", BLOCKS)
def test_mos_sizes_inside_kit_range(block):
    _, body = subcircuit(block)
    for line in body:
        words = line.split()
        if not any(word.startswith("sg13_hv_") for word in words):
            continue
        values = parameters(words)
        fingers = int(values.get("ng", "1"))
        assert micrometres(values["l"]) <= KIT_MAX_LENGTH_UM, line
        assert micrometres(values["w"]) / fingers <= KIT_MAX_FINGER_WIDTH_UM, line
        assert "m" not in values, f"matched devices are repeated, not multiplied: {line}"


def unit_count(block, drain):
    _, body = subcircuit(block)
    return sum(1 for line in body if line.split()[0].startswith("XU") and line.split()[1] == drain)


def test_unit_counts():
    # each unit is two series devices, the upper one on the shared drain node
    assert unit_count("amris_output", "tap") == 20
    assert unit_count("amris_mirror", "tap10") == 20
    assert unit_count("amris_mirror", "tap1") == 2


def instance_ports(body, block):
    words = next(line.split() for line in body if line.split()[-1] == block)
    return dict(zip(PORTS[block].split(), words[1:-1]))


def test_macro_joins_fb_to_res():
    _, body = subcircuit("amris")
    ports = instance_ports(body, "amris_core")
    assert ports["fb"] == ports["res"] == "rext"


def limiter_problems(body):
    """Nets on which the limiter does not share the core's gate bank and vref and the bias block's vbn."""
    core = instance_ports(body, "amris_core")
    bias = instance_ports(body, "amris_bias")
    limiter = instance_ports(body, "amris_limit")
    problems = []
    if limiter["gate"] != core["gate"]:
        problems.append("gate")
    if limiter["vbn"] != bias["vbn"]:
        problems.append("vbn")
    if limiter["vref"] != core["vref"]:
        problems.append("vref")
    return problems


def test_limiter_holds_the_gate_bank_from_vbn():
    _, body = subcircuit("amris")
    assert limiter_problems(body) == []


def test_limiter_check_catches_the_wrong_bias_line(tmp_path):
    shutil.copytree(CIRCUITS, tmp_path / "circuits")
    patch = ROOT / "tests" / "faults" / "limit_sink_vbnc.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = logical_lines(tmp_path / "circuits" / "amris.spice")
    assert limiter_problems(lines[1:-1]) == ["vbn"]


def test_limiter_check_catches_the_pin_as_reference():
    _, body = subcircuit("amris")
    moved = [line.replace("gate vbn vref amris_limit", "gate vbn rext amris_limit") for line in body]
    assert moved != body
    assert limiter_problems(moved) == ["vref"]


FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_patch_is_marked_and_applies(patch, tmp_path):
    assert patch.read_text().lower().startswith("deliberate test bug")
    for folder in ("circuits", "layout", "model", "benches", "rtl", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# trim string and tap tree

def tap_index(net):
    if net == "res":
        return 127
    match = re.fullmatch(r"tap(\d+)", net)
    return int(match.group(1)) if match else None


def selected_tap(body, code):
    """Tap that the NMOS switches of the tree join to fb for a code, following the shifters' select lines."""
    high = set()
    for line in body:
        words = line.split()
        if words[-1] == "amris_shift":
            bit = int(re.fullmatch(r"trim(\d)", words[4]).group(1))
            high.add(words[5] if code >> bit & 1 else words[6])
    switches = [line.split() for line in body if re.match(r"XN\d+_\d+[eo] ", line)]
    net = "fb"
    for _ in range(8):
        if tap_index(net) is not None:
            return tap_index(net)
        passing = [words[3] for words in switches if words[1] == net and words[2] in high]
        if len(passing) != 1:
            return None
        net = passing[0]
    return None


def string_problems(lines):
    body = lines[1:-1]
    return [code for code in range(128) if selected_tap(body, code) != code]


def test_string_counts():
    _, body = subcircuit("amris_rtrim")
    assert sum(1 for line in body if line.startswith("XT")) == 127
    assert sum(1 for line in body if re.match(r"X[NP]\d+_\d+[eo] ", line)) == 2 * 254
    assert sum(1 for line in body if line.split()[-1] == "amris_shift") == 7


def test_every_code_reaches_its_own_tap():
    assert string_problems(logical_lines(CIRCUITS / "amris_rtrim.spice")) == []


def test_tree_check_catches_exchanged_select_lines(tmp_path):
    shutil.copytree(CIRCUITS, tmp_path / "circuits")
    patch = ROOT / "tests" / "faults" / "tree_select_swap.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    problems = string_problems(logical_lines(tmp_path / "circuits" / "amris_rtrim.spice"))
    # codes whose two lowest bits differ reach each other's taps
    assert problems == [code for code in range(128) if (code & 1) != (code >> 1 & 1)]


def test_trim_macro_senses_the_tap_and_drives_the_string_top():
    _, body = subcircuit("amris_trim")
    core = instance_ports(body, "amris_core")
    string = instance_ports(body, "amris_rtrim")
    assert core["fb"] == string["fb"] != core["res"] == string["res"]
