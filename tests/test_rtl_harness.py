# Tests of the Verilator harness of pll_ctrl
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import rtl  # noqa: E402


@pytest.fixture(scope="module")
def library():
    return rtl.build()


def test_decode_splits_a_known_word():
    print("harness: decode splits a known word")
    word = 0x1234 | 1 << 18 | 2 << 19 | 1 << 21 | 200 << 22 | 1 << 30 | 5 << 31 | 1 << 34
    outputs = rtl.decode(word)
    assert outputs == rtl.Outputs(0x1234, 0, 0, 1, 2, 1, 200, 1, 5, 1)


def test_signed16_reads_both_signs():
    print("harness: signed16 reads both signs")
    assert rtl.signed16(0x3300) == 0x3300
    assert rtl.signed16(0xCD00) == -0x3300


def test_reset_values(library):
    print("harness: reset values")
    logic = rtl.Logic(library)
    outputs = rtl.decode(logic.reset())
    assert (outputs.dac, outputs.bank, outputs.band, outputs.dac_bypass, outputs.kick) == (128, 4, 0, 1, 0)
    assert (outputs.lock, outputs.lol, outputs.cal_fail) == (0, 0, 0)


def test_a_written_register_reads_back(library):
    print("harness: a written register reads back")
    logic = rtl.Logic(library)
    logic.reset()
    logic.write(rtl.ADDR_GAIN, 0x2005)
    assert logic.read(rtl.ADDR_GAIN) == 0x2005
    assert logic.read(rtl.ADDR_LOCK) == 0xFF80


def test_preset_reaches_the_outputs(library):
    print("harness: preset reaches the outputs")
    logic = rtl.Logic(library)
    logic.reset()
    outputs = rtl.decode(logic.preset(1, 2, 140.0, rate=1))
    assert (outputs.band, outputs.bank, outputs.mode, outputs.dac) == (1, 2, 1, 140)
    assert logic.status()["state"] == "track"
    logic.preset(0, 5, 100.0, start=1)
    assert logic.status()["state"] == "gear"


@pytest.mark.parametrize("band, pair, change", [(1, 0b00, 2), (1, 0b11, -2), (0, 0b00, 4), (0, 0b11, -4)])
def test_tracking_integrates_at_the_band_gain(library, band, pair, change):
    print("harness: tracking integrates at the reset gain, doubled in the 3.125 GHz band")
    logic = rtl.Logic(library)
    logic.reset()
    logic.preset(band, 3, 128.0)
    before = logic.read(rtl.ADDR_DAC)
    for _ in range(64):
        logic.step(pair, 2)
    # 128 decisions of 1 / 16384 code are 2 / 256 of a code
    assert logic.read(rtl.ADDR_DAC) - before == change


@pytest.mark.parametrize("band, units", [(1, 1), (0, 2)])
def test_tracking_kick_follows_the_band(library, band, units):
    print("harness: the kick setting of 1 drives one unit, two in the 3.125 GHz band")
    logic = rtl.Logic(library)
    logic.reset()
    outputs = rtl.decode(logic.preset(band, 3, 128.0))
    assert outputs.kick == units


def test_preset_refuses_a_code_outside_the_dac(library):
    print("harness: preset refuses a code outside the dac")
    logic = rtl.Logic(library)
    logic.reset()
    with pytest.raises(ValueError):
        logic.preset(0, 3, 256.0)
