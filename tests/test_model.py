import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MODEL = os.path.join(ROOT, "model")
CASES = os.path.join(HERE, "cases")
IDEAL = os.path.join(CASES, "model_ideal.txt")
OFFSET = os.path.join(CASES, "model_offset.txt")
IDEAL_SECTIONS = os.path.join(CASES, "model_ideal_sections.txt")
OFFSET_SECTIONS = os.path.join(CASES, "model_offset_sections.txt")
SUFFIXES = ("_a", "_b")
TIMEOUT = 300


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the model cannot be checked")
    return path


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    # Icarus 12 cannot read a file line into a string, which the model's reader needs.
    banner = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True).stdout
    version = re.search(r"version (\d+)", banner)
    if version is None or int(version.group(1)) < 13:
        pytest.fail(f"the model needs Icarus Verilog 13 or later, PATH gives: {banner.splitlines()[:1]}")
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for top in ("testbench", "response"):
        output = str(folder / top)
        sources = [os.path.join(MODEL, "rasbiq.sv"), os.path.join(MODEL, f"{top}.sv")]
        result = subprocess.run([tool("iverilog"), "-g2012", "-o", output, *sources],
                                capture_output=True, text=True, timeout=TIMEOUT)
        assert result.returncode == 0, result.stdout + result.stderr
        built[top] = output
    tool("vvp")
    return built


def run(binary, parameters, *plusargs):
    return subprocess.run([tool("vvp"), "-n", binary, f"+parameters={parameters}", *plusargs],
                          capture_output=True, text=True, timeout=TIMEOUT)


def read_set(path):
    values = {}
    with open(path) as file:
        for line in file:
            line = line.strip()
            if line and not line.startswith("#"):
                name, value = line.split("=")
                values[name.strip()] = float(value)
    return values


def sections(values):
    """The section keys of a set, bare, one dictionary a section from vin to the buffer."""
    if "gm" in values:
        return [values]
    return [{name[:-2]: value for name, value in values.items() if name.endswith(suffix)} for suffix in SUFFIXES]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# TESTBENCH

@pytest.mark.parametrize("path, case", [
    (IDEAL, "ideal"),
    (OFFSET, "offset"),
    (IDEAL_SECTIONS, "ideal_sections"),
    (OFFSET_SECTIONS, "offset"),
])
def test_testbench_passes_on_known_cases(binaries, path, case):
    result = run(binaries["testbench"], path, f"+case={case}")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output
    assert "all checks passed" in output


@pytest.mark.parametrize("path, case", [(IDEAL, "ideal_sections"), (IDEAL_SECTIONS, "ideal")])
def test_a_case_refuses_a_set_of_the_other_size(binaries, path, case):
    result = run(binaries["testbench"], path, f"+case={case}")
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert f"case {case} needs a set of" in output


@pytest.mark.parametrize("name, message", [
    ("model_garbled.txt", "line 5: the value of gm is not a number"),
    ("model_missing_key.txt", "key vk is missing"),
    ("model_absent.txt", "cannot open the parameter file"),
])
def test_bad_parameter_file_stops_the_testbench(binaries, name, message):
    path = os.path.join(CASES, name)
    result = run(binaries["testbench"], path, "+case=ideal")
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert path in output and message in output


# PARAMETER FILE

@pytest.mark.parametrize("path", [OFFSET, OFFSET_SECTIONS])
def test_every_key_reaches_its_own_variable(binaries, path):
    result = run(binaries["testbench"], path, "+case=load")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == pytest.approx(read_set(path), rel=1e-15)


def test_the_two_sections_of_the_offset_set_differ_in_every_key():
    first, second = sections(read_set(OFFSET_SECTIONS))
    assert first.keys() == second.keys() and len(first) == 11
    assert all(first[name] != second[name] for name in first)


def test_spacing_comments_and_line_ends_are_accepted(binaries, tmp_path):
    lines = open(OFFSET).read().splitlines()
    lines = [line.replace(" = ", "=") if line.startswith("gm") else line for line in lines]
    lines = ["  " + line if line.startswith("vk") else line for line in lines]
    lines = [line.replace(" = ", "\t=\t") if line.startswith("c1") else line for line in lines]
    lines.insert(3, "")
    lines.insert(5, "   # an indented comment")
    path = tmp_path / "spaced.txt"
    path.write_bytes(("\r\n".join(lines)).encode())
    result = run(binaries["testbench"], str(path), "+case=load")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == pytest.approx(read_set(OFFSET), rel=1e-15)


def load_edited(binaries, tmp_path, source, old, new):
    """Loads the set with one line replaced, which must stop the run."""
    text = open(source).read()
    assert old + "\n" in text
    text = text.replace(old + "\n", new + "\n")
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run(binaries["testbench"], str(path), "+case=load")
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    return path, text, output


@pytest.mark.parametrize("old, new, message", [
    ("gm = 8.05e-06", "gm = 8.05e-06\ngm = 8.05e-06", "gm is given again (first on line 5)"),
    ("vk = 1.95", "vk = 1.95\ngain = 1", "unknown key 'gain'"),
    ("gm = 8.05e-06", "gm = 8.05e-06 # S", "the value of gm is not a number"),
    ("gm = 8.05e-06", "gm 8.05e-06", "not a 'name = value' line"),
    ("gm = 8.05e-06", "= 8.05e-06", "not a 'name = value' line"),
    ("vk = 1.95", "vk =", "the value of vk is not a number"),
    ("vk = 1.95", "vk = nan", "vk is not finite"),
    ("c1 = 4.61e-12", "c1 = -Inf", "c1 is not finite"),
    ("c2 = 1.12e-11", "c2 = 1e999", "c2 is not finite"),
    ("gm = 8.05e-06", "gm = 0", "gm must be positive"),
    ("vl = 0.0712", "vl = -0.0712", "vl must be positive"),
    ("pole_hz = 2.1e+06", "pole_hz = 0", "pole_hz must be positive"),
    ("c1 = 4.61e-12", "c1 = 0", "c1 must be positive"),
    ("c2 = 1.12e-11", "c2 = -1.12e-11", "c2 must be positive"),
    ("go = 1e-08", "go = -1e-08", "go must not be negative"),
    ("code = 9", "code = 16", "code must be a whole number"),
    ("code = 9", "code = 2.5", "code must be a whole number"),
])
def test_each_rule_of_the_format_stops_the_run(binaries, tmp_path, old, new, message):
    path, text, output = load_edited(binaries, tmp_path, OFFSET, old, new)
    lines = text.splitlines()
    line = len(lines) - lines[::-1].index(new.splitlines()[-1])
    assert f"{path} line {line}: {message}" in output


@pytest.mark.parametrize("old, new, message", [
    ("vk_b = 1.45", "", "key vk_b is missing"),
    ("gm_a = 8.05e-06", "", "key gm_a is missing"),
    ("vk_b = 1.45", "vk = 1.45", "vk names no section in a set of sections a and b"),
    ("vk_b = 1.45", "vk_c = 1.45", "unknown key 'vk_c'"),
    ("c1_b = 6.3e-12", "c1_b = 6.3e-12\nc1_b = 6.3e-12", "c1_b is given again"),
    ("c1_b = 6.3e-12", "c1_b = 0", "c1_b must be positive"),
    ("go_a = 1e-08", "go_a = -1e-08", "go_a must not be negative"),
    ("pole_hz_b = 1.7e+06", "pole_hz_b = fast", "the value of pole_hz_b is not a number"),
])
def test_each_rule_of_the_two_section_format_stops_the_run(binaries, tmp_path, old, new, message):
    path, _, output = load_edited(binaries, tmp_path, OFFSET_SECTIONS, old, new)
    assert str(path) in output and message in output


def test_a_bare_key_beside_section_keys_is_refused(binaries, tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(open(OFFSET).read() + "gm_b = 8e-06\n")
    result = run(binaries["testbench"], str(path), "+case=load")
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert f"{path} line 5: gm names no section in a set of sections a and b" in output


# RESPONSE RUNNER

def make_response(parameters):
    tool("iverilog")
    tool("vvp")
    return subprocess.run([tool("make"), "-s", "--no-print-directory", "model-response", f"PARAMETERS={parameters}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)


def small_signal(frequency, parameters):
    """vout / vin of the node equations with linear cells, each behind its mirror's pole-zero pair,
    section after section."""
    s = 2j * np.pi * np.asarray(frequency, float)
    response = 1.0
    for section in sections(parameters):
        pole = 2 * np.pi * section["pole_hz"]
        mirror = (1 + s / (2 * pole)) / (1 + s / pole)
        gm, go = section["gm"], section["go"]
        node1 = s * section["c1"] + mirror * (gm + 3 * go)
        node2 = s * section["c2"] + mirror * go
        response = response * (mirror * gm) ** 2 / ((mirror * gm) ** 2 + node1 * node2)
    return response


def small_signal_corner(parameters):
    def gain_db(frequency):
        return 20 * math.log10(abs(small_signal(frequency, parameters)) / abs(small_signal(0.0, parameters)))
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain_db(middle) > -3.0 else (low, middle)
    return low, gain_db(100e3), gain_db(150e3)


def test_small_signal_reference_on_a_butterworth_case():
    corner, gain100k, gain150k = small_signal_corner(read_set(IDEAL))
    assert corner == pytest.approx(200e3 * (10 ** 0.3 - 1) ** 0.25, rel=1e-6)
    assert gain100k == pytest.approx(-10 * math.log10(1.0625), abs=1e-6)
    assert gain150k == pytest.approx(-10 * math.log10(1 + 0.75 ** 4), abs=1e-6)


def test_small_signal_reference_on_a_fourth_order_butterworth_case():
    corner, gain100k, gain150k = small_signal_corner(read_set(IDEAL_SECTIONS))
    assert corner == pytest.approx(200e3 * (10 ** 0.3 - 1) ** 0.125, rel=1e-6)
    assert gain100k == pytest.approx(-10 * math.log10(1 + 0.5 ** 8), abs=1e-5)
    assert gain150k == pytest.approx(-10 * math.log10(1 + 0.75 ** 8), abs=1e-5)


def test_response_prints_the_known_butterworth_answer():
    result = make_response(IDEAL)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["f3db_hz", "gain100k_db", "gain150k_db"], result.stdout
    found = figures(result.stdout)
    # -3.0 dB of a Butterworth pair with f0 = 200 kHz lies at 199.763 kHz
    assert found["f3db_hz"] == pytest.approx(200e3, rel=2e-3)
    assert found["f3db_hz"] == pytest.approx(200e3 * (10 ** 0.3 - 1) ** 0.25, rel=2e-4)
    assert found["gain100k_db"] == pytest.approx(-10 * math.log10(1.0625), abs=2e-3)
    assert found["gain150k_db"] == pytest.approx(-10 * math.log10(1 + 0.75 ** 4), abs=2e-3)


def test_response_prints_the_known_fourth_order_answer():
    result = make_response(IDEAL_SECTIONS)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    # -3.0 dB of the fourth-order Butterworth with f0 = 200 kHz lies at 199.881 kHz
    assert found["f3db_hz"] == pytest.approx(200e3 * (10 ** 0.3 - 1) ** 0.125, rel=2e-4)
    assert found["gain100k_db"] == pytest.approx(-10 * math.log10(1 + 0.5 ** 8), abs=2e-3)
    assert found["gain150k_db"] == pytest.approx(-10 * math.log10(1 + 0.75 ** 8), abs=2e-3)


@pytest.mark.parametrize("source", [OFFSET, OFFSET_SECTIONS])
def test_response_follows_the_mirror_pole_and_output_conductance(binaries, tmp_path, source):
    # Linear cells, so the transient answer must meet the small-signal one.
    lines = [line.split("=")[0] + "= 1000" if line.startswith("vl") else line for line in open(source).read().splitlines()]
    text = "\n".join(lines) + "\n"
    assert sum(line.startswith("vl") for line in lines) == len(sections(read_set(source)))
    path = tmp_path / "linear.txt"
    path.write_text(text)
    result = run(binaries["response"], str(path))
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    corner, gain100k, gain150k = small_signal_corner(read_set(str(path)))
    assert found["f3db_hz"] == pytest.approx(corner, rel=1e-4)
    assert found["gain100k_db"] == pytest.approx(gain100k, abs=1e-3)
    assert found["gain150k_db"] == pytest.approx(gain150k, abs=1e-3)


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_missing_key.txt", "model_absent.txt"])
def test_response_fails_on_a_bad_parameter_file(name):
    result = make_response(os.path.join(CASES, name))
    assert result.returncode != 0
    assert "f3db_hz" not in result.stdout


def test_response_needs_a_parameter_file():
    result = subprocess.run([tool("make"), "-s", "--no-print-directory", "model-response"],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode != 0
    assert "PARAMETERS=path" in result.stdout + result.stderr
