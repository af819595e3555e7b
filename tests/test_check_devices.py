import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import check_devices  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_good_netlist_passes():
    devices, problems = check_devices.check(os.path.join(CASES, "devices_good.spice"))
    assert devices == 4
    assert problems == []


def test_bad_netlist_lists_each_device_out_of_range():
    devices, problems = check_devices.check(os.path.join(CASES, "devices_bad.spice"))
    assert devices == 6
    flagged = sorted(problem.split(": ")[1].split()[0] for problem in problems)
    # XM2 is legal for a pmos but not for an nmos; XM6 sits exactly on the pmos limit
    assert flagged == ["XM1", "XM2", "XM3", "XM4", "XM5"]


def test_values_with_units_and_exponents():
    assert check_devices.value("0.45u") == pytest.approx(0.45e-6)
    assert check_devices.value("4.5e-7") == pytest.approx(0.45e-6)
    assert check_devices.value("2meg") == pytest.approx(2e6)
    assert check_devices.value("10U") == pytest.approx(10e-6)


@pytest.mark.parametrize("line", [
    "XM1 a b c d sg13_hv_nmos w={wn} l=1u\n",
    "XM1 a b c d sg13_hv_nmos l=1u\n",
])
def test_garbled_or_unsized_device_fails(tmp_path, line):
    path = tmp_path / "g.spice"
    path.write_text(line)
    with pytest.raises(check_devices.NetlistError):
        check_devices.check(str(path))


def run(*paths):
    script = os.path.join(HERE, "..", "scripts", "check_devices.py")
    return subprocess.run([sys.executable, script, *paths], capture_output=True, text=True).returncode


def test_command_exit_codes(tmp_path):
    assert run(os.path.join(CASES, "devices_good.spice")) == 0
    assert run(os.path.join(CASES, "devices_bad.spice")) == 1
    assert run(str(tmp_path / "missing.spice")) == 2
    assert run() == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("R1 a b 1k\n")
    assert run(str(empty)) == 2
