"""The logic's search in Icarus around the model plant, on channels with known offsets."""

import json
from pathlib import Path

import pytest

from bowtrim import calibrate
from bowtrim.model import ChannelParameters, fine_lsb, trip
from bowtrim.seeds import number

CASES = Path(__file__).parent / "cases"
FINE_RAMP = 47


def load_channels(path):
    channels = []
    for fields in json.loads(Path(path).read_text()):
        fields = dict(fields, reference_codes=tuple(fields["reference_codes"]),
                      coarse_bit_v=tuple(fields["coarse_bit_v"]), fine_bit_v=tuple(fields["fine_bit_v"]))
        channels.append(ChannelParameters(**fields))
    return channels


def ramp_coarse(channel):
    """First coarse code whose trip point, at the ramp's fine code, lies below the hold level."""
    for coarse in range(8):
        if trip(channel, coarse, FINE_RAMP) < channel.hold_v:
            return coarse
    return 7


def nearest_fine(channel, coarse):
    return min(range(64), key=lambda fine: abs(trip(channel, coarse, fine) - channel.hold_v))


@pytest.fixture(scope="module")
def channels():
    return load_channels(CASES / "calibration_channels.json")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("calibration")


@pytest.fixture(scope="module")
def result(channels, folder):
    return calibrate.calibrate(channels, folder, number("amber"))


def test_codes_land_on_the_ideal_codes(channels, result):
    # no lane lies within 3 LSB of a ramp decision, so both chopper phases end on one coarse code
    for index, channel in enumerate(channels[:16]):
        coarse, fine = result.coarse[index], result.fine[index]
        assert coarse == ramp_coarse(channel), channel.name
        assert abs(fine - nearest_fine(channel, coarse)) <= 1, channel.name
        assert abs(channel.hold_v - trip(channel, coarse, fine)) <= fine_lsb(channel), channel.name
        assert not result.no_converge[index], channel.name


def test_channel_past_the_range_flags(channels, result):
    assert channels[16].trip_v - channels[16].hold_v == pytest.approx(62e-3)
    assert (result.coarse[16], result.fine[16]) == (7, 63)
    assert result.no_converge[16]


def test_search_time_and_trace(result):
    # 1 us of quiet clock and 14 windows of 2.176 us
    assert 31.46 <= result.cal_done_us <= 31.6
    times = [moment for moment, _, _ in result.trace]
    assert times == sorted(times) and times[-1] <= result.cal_done_us
    assert result.trace[-1][1:] == (result.coarse, result.fine)


def test_hold_too_short_fails(channels, folder, result):
    with pytest.raises(calibrate.CalibrationError, match="calibration run failed"):
        calibrate.calibrate(channels, folder, number("amber"), hold_us=2.0)


def test_too_many_channels_fail(channels, tmp_path):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.calibrate(channels + channels[:1], tmp_path, number("amber"))


def test_missing_iverilog_fails(channels, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(calibrate.CalibrationError, match="iverilog"):
        calibrate.calibrate(channels[:1], tmp_path / "run", number("amber"))


def test_broken_iverilog_fails(channels, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("iverilog", "vvp"):
        tool = tools / name
        tool.write_text("#!/bin/sh\nexit 1\n")
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")
    with pytest.raises(calibrate.CalibrationError, match="did not build"):
        calibrate.calibrate(channels[:1], tmp_path / "run", number("amber"))


def test_garbled_file_list_fails(tmp_path):
    garbled = tmp_path / "files.f"
    garbled.write_text("rtl/offset_cal.sv\nrtl/no_such_module.sv\n")
    with pytest.raises(calibrate.CalibrationError, match="no_such_module"):
        calibrate.logic_sources(garbled)
