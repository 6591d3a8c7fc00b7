"""iip3 bench: its deck, the intercept and its checks, and the hand check on a recorded run"""

import math
from pathlib import Path

import numpy
import pytest

from ditlay.measure import iip3, waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# What the post script printed at tt, from signoff sim signoff/trcal_switch.toml iip3
RECORDED_TT = CASES / "iip3_post_tt.txt"

WELLS = 12
VDD = 3.3


def level(tone, intercept=45.0, gain=-0.7, slope=3.0, spread=0.0):
    """A level of a switch whose products meet the output at intercept, rising slope dB per dB from 0 dBm."""
    output = tone + gain
    product = gain - 2 * intercept + slope * tone
    return iip3.Level(tone, output, product - spread / 2, product + spread / 2)


def attached_wells():
    """The deck's well lines with every well attached."""
    values = {}
    for index in range(1, WELLS + 1):
        values[f"well_tx_{index}_body"] = 1e-5
        values[f"well_tx_{index}_nwell"] = VDD - 1e-5
    return values


def write_level(path, tone_dbm, intercept_dbm, gain_db=-0.7, seed=1):
    """A tones file of a level as the deck writes it, for a switch of a given intercept, on uneven steps."""
    generator = numpy.random.default_rng(seed)
    stop = iip3.SETTLE + iip3.RECORD
    steps = iip3.STEP * generator.uniform(0.3, 1.0, int(2 * stop / iip3.STEP))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time <= stop + iip3.STEP]
    source_amplitude = math.sqrt(8 * iip3.IMPEDANCE * 1e-3 * 10 ** (tone_dbm / 10))
    output_dbm = tone_dbm + gain_db
    product_dbm = 3 * tone_dbm + gain_db - 2 * intercept_dbm

    def amplitude(power_dbm):
        return math.sqrt(2 * iip3.IMPEDANCE * 1e-3 * 10 ** (power_dbm / 10))

    first, second = iip3.TONES
    source = source_amplitude * (numpy.sin(2 * math.pi * first * time) + numpy.sin(2 * math.pi * second * time))
    output = amplitude(output_dbm) * (numpy.sin(2 * math.pi * first * time + 0.3)
                                      + numpy.sin(2 * math.pi * second * time + 0.5))
    output += amplitude(product_dbm) * (numpy.sin(2 * math.pi * (2 * first - second) * time + 1.0)
                                        + numpy.sin(2 * math.pi * (2 * second - first) * time + 2.0))
    numpy.savetxt(path, numpy.column_stack([time, output, time, source]))
    return path


# Deck


def test_committed_deck_equals_its_generator(built):
    print("\nbenches/iip3.sp against python -m ditlay.measure.iip3 deck", flush=True)
    committed = (ROOT / "benches" / "iip3.sp").read_text()
    assert committed == iip3.deck(), "benches/iip3.sp differs from python -m ditlay.measure.iip3 deck"


def test_record_holds_whole_periods_of_both_tones_and_products():
    found = iip3.bins()
    print(f"\nbins of the record: {found}", flush=True)
    assert found == [193, 195, 197, 199]


# Intercept


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_intercept_of_a_cubic_switch_in_either_order(order):
    levels = [level(-4.0), level(0.0)]
    if order == "falling":
        levels.reverse()
    found, slope = iip3.intercept(levels)
    print(f"\n{order} levels: intercept {found:.6f} dBm, slope {slope:.6f}", flush=True)
    assert found == pytest.approx(45.0, abs=1e-9)
    assert slope == pytest.approx(3.0, abs=1e-9)


def test_intercept_meets_the_one_level_formula_at_each_level_of_a_slope_just_inside():
    levels = [level(-4.0, slope=3.29), level(0.0, slope=3.29)]
    found, slope = iip3.intercept(levels)
    one_level = [entry.tone + (entry.output - entry.product) / 2 for entry in levels]
    print(f"\nslope {slope:.3f}: intercept {found:.3f} dBm, one-level {one_level}", flush=True)
    assert all(abs(found - value) <= 0.5 for value in one_level)


def test_one_level_gives_no_slope():
    print("\na single level", flush=True)
    with pytest.raises(iip3.Iip3Error):
        iip3.intercept([level(0.0)])


@pytest.mark.parametrize("slope, passes", [(3.29, True), (3.31, False), (2.71, True), (2.69, False)])
def test_slope_just_inside_and_just_past_its_limits(slope, passes):
    levels = [level(-4.0, slope=slope), level(0.0, slope=slope)]
    _, found = iip3.intercept(levels)
    print(f"\nslope {found:.4f}: {'passes' if passes else 'fails'}", flush=True)
    if passes:
        iip3.check(levels, found)
    else:
        with pytest.raises(iip3.Iip3Error, match="dB per dB"):
            iip3.check(levels, found)


@pytest.mark.parametrize("spread, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("which", [0, 1])
def test_products_just_within_and_just_past_their_gap(spread, passes, which):
    levels = [level(-4.0), level(0.0)]
    levels[which] = level(levels[which].tone, spread=spread)
    print(f"\nlower and upper products {spread} dB apart at level {which + 1}", flush=True)
    if passes:
        iip3.check(levels, 3.0)
    else:
        with pytest.raises(iip3.Iip3Error, match="apart"):
            iip3.check(levels, 3.0)


# A run's files


def test_synthetic_switch_of_known_intercept_through_the_post_script(tmp_path):
    for index, tone in enumerate(iip3.LEVELS_DBM, 1):
        write_level(tmp_path / f"tones_{index}.txt", tone, 38.0, seed=index)
    result = iip3.figures(attached_wells(), WELLS, VDD, tmp_path)
    print(f"\nintercept {result['iip3_tx_ant_dbm']:.4f} dBm, slope {result['im3_slope']:.4f}, "
          f"output {result['output_first_dbm']:.4f} dBm at {result['tone_first_dbm']:.4f} dBm", flush=True)
    assert result["iip3_tx_ant_dbm"] == pytest.approx(38.0, abs=0.05)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert result["tone_first_dbm"] == pytest.approx(iip3.LEVELS_DBM[0], abs=0.01)
    assert result["output_first_dbm"] == pytest.approx(iip3.LEVELS_DBM[0] - 0.7, abs=0.01)
    assert result["wells_attached"] == WELLS


@pytest.mark.parametrize("case", ["missing", "wrong_power", "short"])
def test_run_files_that_cannot_give_an_intercept_fail(tmp_path, case):
    print(f"\nrun files: {case}", flush=True)
    for index, tone in enumerate(iip3.LEVELS_DBM, 1):
        asked = tone + 3 if case == "wrong_power" and index == 2 else tone
        write_level(tmp_path / f"tones_{index}.txt", asked, 38.0, seed=index)
    if case == "missing":
        (tmp_path / "tones_2.txt").unlink()
    elif case == "short":
        data = numpy.loadtxt(tmp_path / "tones_1.txt")
        numpy.savetxt(tmp_path / "tones_1.txt", data[: len(data) // 2])
    with pytest.raises((iip3.Iip3Error, waveform.WaveformError)):
        iip3.figures(attached_wells(), WELLS, VDD, tmp_path)


# Hand check on a recorded run


def test_recorded_intercept_at_tt_agrees_with_the_one_level_formula_at_each_level():
    printed = {}
    for line in RECORDED_TT.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    for name in ("first", "second"):
        tone = printed[f"tone_{name}_dbm"]
        product = (printed[f"im3_lower_{name}_dbm"] + printed[f"im3_upper_{name}_dbm"]) / 2
        one_level = tone + (printed[f"output_{name}_dbm"] - product) / 2
        print(f"\n{name} level {tone:.2f} dBm: IIP3 = Pin + (P1 - P3) / 2 = {one_level:.3f} dBm, "
              f"the bench's {printed['iip3_tx_ant_dbm']:.3f} dBm", flush=True)
        assert abs(one_level - printed["iip3_tx_ant_dbm"]) <= 0.5


def test_slope_and_gap_past_their_limits_are_both_named():
    levels = [level(-4.0, slope=4.0, spread=1.3), level(0.0, slope=4.0)]
    _, slope = iip3.intercept(levels)
    with pytest.raises(iip3.Iip3Error) as caught:
        iip3.check(levels, slope)
    print(f"\n{caught.value}", flush=True)
    assert "apart" in str(caught.value) and "dB per dB" in str(caught.value)
