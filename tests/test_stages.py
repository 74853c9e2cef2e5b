from pathlib import Path

import pytest

from cenra import MeasurementError
from cenra.stages import members, read_listing

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def devices():
    return read_listing((CASES / "listing.txt").read_text())


def test_first_stage_sides_apart(devices):
    assert members(devices, "first_p") == ["m.xbuf.xota.xin.xmp1p.msky130_fd_pr__pfet_01v8_lvt"]
    assert members(devices, "first_m") == ["m.xbuf.xota.xin.xmp1m.msky130_fd_pr__pfet_01v8_lvt"]


def test_renumbered_devices_found_by_their_nets(devices):
    # drain and source swapped on x12, as an extraction may write them
    assert members(devices, "gain") == ["m.xbuf.xota.x12.msky130_fd_pr__nfet_01v8_lvt", "m.xbuf.xota.x13.msky130_fd_pr__nfet_01v8_lvt"]
    assert members(devices, "output") == ["m.xbuf.xota.x40.msky130_fd_pr__pfet_01v8_lvt", "m.xbuf.xota.x41.msky130_fd_pr__pfet_01v8_lvt"]


def test_bias_takes_only_its_supply_branches(devices):
    # the footer reaches vdd through nothing, and the bench's own sink is outside the bias
    assert members(devices, "bias") == ["m.xbuf.xbias.xref.msky130_fd_pr__pfet_01v8_lvt", "m.xbuf.xbias.xref_input.msky130_fd_pr__pfet_01v8_lvt"]


def test_unknown_group_fails(devices):
    with pytest.raises(MeasurementError):
        members(devices, "third")


def test_empty_group_fails():
    devices = read_listing((CASES / "listing.txt").read_text().replace("xbuf.vbi", "xbuf.vbx"))
    with pytest.raises(MeasurementError):
        members(devices, "first_p")


@pytest.mark.parametrize("text", ["", "    12 : .end\n", "2894 : m.x1.mfoo a b\n"])
def test_listing_without_devices_fails(text):
    with pytest.raises(MeasurementError):
        read_listing(text)


def test_device_of_unknown_kind_fails():
    devices = read_listing("  1 : m.x1.mres a b c d model l=1\n")
    with pytest.raises(MeasurementError):
        members(devices, "gain")


def test_script_names_a_missing_device_on_failure(tmp_path):
    import subprocess
    import sys

    script = Path(__file__).parent.parent / "benches" / "stages.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.txt"), "gain"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.split() == ["stage_group_error_gain"]


def test_bias_on_its_own_supply(devices):
    listing = (CASES / "listing.txt").read_text().replace("xbuf.vbg vdd xbuf.vbb", "xbuf.vbg vdd_bias xbuf.vbb")
    assert members(read_listing(listing), "bias")[0] == "m.xbuf.xbias.xref.msky130_fd_pr__pfet_01v8_lvt"
