"""p1db bench: sweep, step figures and the hand check against the sp bench"""

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from ditlay import spice, wells
from ditlay.measure import p1db, s21_agreement

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"

# The 0 dBm step at tt, and the sp bench's Tx to Ant loss at the same corner
WINDOWS = CASES / "p1db_windows_tt_0dbm.txt"
SP_IL_TX_ANT_TT = 0.7315

CELLS = 12


def step(power, gain, vgs=3.3, vds=1.0, nwell=1.0, stopped=False):
    """A made-up settled step with every cell at the same voltages."""
    return p1db.Step(power, stopped, [vgs] * CELLS, [vds] * CELLS, [nwell] * CELLS, gain, CELLS,
                     {"fundamental_db": 0.0, "gate_volts": 0.0, "body_volts": 0.0, "nwell_volts": 0.0})


def fake_switch(compressed_at, stressed_at=math.inf, stop_at=math.inf, small_signal=-0.7):
    """A step function whose gain falls by 1 dB over 3 dB of power above compressed_at - 3 dBm."""

    def run(power):
        compression = max(0.0, (power - (compressed_at - 3.0)) / 3.0)
        vds = 3.7 + 0.1 * (power - stressed_at) if power >= stressed_at else 2.0
        return step(power, small_signal - compression, vds=vds, stopped=power >= stop_at)

    return run


# Sweep


def test_point_is_interpolated_between_two_steps_within_limits():
    print("\nsweep of a switch that compresses by 1 dB at 23.4 dBm", flush=True)
    result = p1db.sweep(fake_switch(23.4))
    print([round(step.power_dbm, 4) for step in result.steps], result.kind, result.p1db_dbm, flush=True)
    assert result.kind == "measured"
    assert result.p1db_dbm == pytest.approx(23.4, abs=1e-9)
    assert len(result.steps) <= p1db.MOST_STEPS
    assert result.small_signal_gain_db == pytest.approx(-0.7)


def test_stress_bound_is_the_highest_safe_power_never_the_violating_step():
    print("\na cell passes 3.6 V from 19.3 dBm, while the gain has dropped little", flush=True)
    result = p1db.sweep(fake_switch(40.0, stressed_at=19.3))
    powers = sorted(step.power_dbm for step in result.steps)
    print(powers, result.kind, result.p1db_dbm, flush=True)
    assert result.kind == "stress"
    assert result.p1db_dbm < 19.3
    assert result.p1db_dbm == result.safe_dbm
    assert 19.3 - result.p1db_dbm <= p1db.RESOLUTION_DB
    assert not next(step for step in result.steps if step.power_dbm == result.p1db_dbm).stressed


def test_coarse_step_past_a_limit_ends_the_coarse_sweep():
    print("\nthe coarse sweep stops at the first step past a limit and refines below it", flush=True)
    result = p1db.sweep(fake_switch(40.0, stressed_at=20.0))
    powers = [step.power_dbm for step in result.steps]
    print(powers, flush=True)
    assert 24.0 not in powers and 21.0 in powers
    assert max(powers) == 21.0


def test_nwell_floor_stop_is_a_limit_passed():
    print("\nan n-well under the floor stops the step; the bound lies below it", flush=True)
    result = p1db.sweep(fake_switch(40.0, stop_at=25.0))
    print([(step.power_dbm, step.stopped) for step in result.steps], result.kind, result.p1db_dbm, flush=True)
    assert result.kind == "stress"
    assert 24.0 <= result.p1db_dbm < 25.0


def test_range_bound_at_the_top_when_nothing_happens():
    print("\na switch that neither compresses nor passes a limit up to the top", flush=True)
    result = p1db.sweep(fake_switch(50.0))
    print(result.kind, result.p1db_dbm, len(result.steps), flush=True)
    assert result.kind == "range"
    assert result.p1db_dbm == p1db.COARSE_DBM[-1]
    assert len(result.steps) == len(p1db.COARSE_DBM)


def test_compression_before_the_limit_gives_a_point():
    print("\ncompression at 22 dBm comes before a limit at 26 dBm", flush=True)
    result = p1db.sweep(fake_switch(22.0, stressed_at=26.0))
    assert result.kind == "measured"
    assert result.p1db_dbm == pytest.approx(22.0, abs=1e-9)


def test_stressed_small_signal_step_is_an_error():
    print("\na limit passed at the small-signal step leaves no reference", flush=True)
    with pytest.raises(p1db.P1dbError, match="small-signal"):
        p1db.sweep(fake_switch(40.0, stressed_at=-5.0))


def test_failing_step_ends_the_sweep_with_an_error():
    print("\na step whose simulation fails gives no figure", flush=True)
    healthy = fake_switch(23.0)

    def run(power):
        if power > 20:
            raise p1db.P1dbError(f"the step at {power} dBm failed: Timestep too small")
        return healthy(power)

    with pytest.raises(p1db.P1dbError, match="Timestep too small"):
        p1db.sweep(run)


def test_sweep_never_runs_more_than_its_count():
    print("\na coarse list longer than the count is refused, never run past it", flush=True)
    runs = []

    def run(power):
        runs.append(power)
        return step(power, -0.7)

    with pytest.raises(p1db.P1dbError, match="more than 3"):
        p1db.sweep(run, coarse=(0, 1, 2, 3, 4), most_steps=3)
    assert len(runs) == 3


def test_outcome_is_the_same_whatever_order_the_steps_ran_in():
    print("\nthe point is read from the steps sorted by power", flush=True)
    reference = step(0.0, -0.7)
    steps = [reference, step(24.0, -1.8), step(21.0, -1.2), step(22.5, -1.6)]
    first = p1db.outcome(steps, reference)
    second = p1db.outcome([reference] + list(reversed(steps[1:])), reference)
    print(first.p1db_dbm, second.p1db_dbm, flush=True)
    assert first.p1db_dbm == second.p1db_dbm == pytest.approx(22.5 + 1.5 * (1.0 - 0.9) / (1.1 - 0.9))


# Limits of a step


@pytest.mark.parametrize("field, value, stressed", [
    ("vgs", 3.5999, False), ("vgs", 3.6001, True),
    ("vds", 3.5999, False), ("vds", 3.6001, True),
    ("nwell", -0.0999, False), ("nwell", -0.1001, True),
])
def test_each_limit_just_held_and_just_passed(field, value, stressed):
    values = {"vgs": 3.3, "vds": 1.0, "nwell": 1.0}
    values[field] = value
    made = step(20.0, -1.0, **values)
    print(f"\n{field} = {value}: stressed {made.stressed}", flush=True)
    assert made.stressed is stressed


def test_one_cell_past_a_limit_is_enough():
    made = step(20.0, -1.0)
    made.peak_vds[7] = 3.7
    assert made.stressed


@pytest.mark.parametrize("name, drift, settled", [
    ("fundamental_db", 0.0099, True), ("fundamental_db", 0.0101, False),
    ("gate_volts", 0.0099, True), ("gate_volts", 0.0101, False),
    ("body_volts", 0.0101, False), ("nwell_volts", 0.0101, False), ("nwell_volts", math.nan, False),
])
def test_settling_just_held_and_just_passed(name, drift, settled):
    made = step(20.0, -1.0)
    made.settling[name] = drift
    print(f"\n{name} moved {drift} between the windows", flush=True)
    if settled:
        p1db.check_settled(made)
    else:
        with pytest.raises(p1db.P1dbError, match="not settled"):
            p1db.check_settled(made)


# Step figures


def test_fundamental_by_fft_against_a_hand_calculation():
    print("\na 1.25 V carrier with a 0.3 V third harmonic and a 0.2 V offset", flush=True)
    points = p1db.WINDOW_PERIODS * p1db.STEPS_PER_PERIOD
    phase = 2 * math.pi * p1db.WINDOW_PERIODS * numpy.arange(points) / points
    samples = 0.2 + 1.25 * numpy.sin(phase + 0.4) + 0.3 * numpy.sin(3 * phase)
    assert p1db.fundamental(samples, p1db.WINDOW_PERIODS) == pytest.approx(1.25, rel=1e-12)


def test_gain_against_a_hand_calculation():
    print("\nhalf the source amplitude at a matched load is 0 dB; a tenth of that is -20 dB", flush=True)
    assert p1db.gain(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert p1db.gain(0.05, 1.0) == pytest.approx(-20.0, abs=1e-12)


def test_gain_of_the_recorded_small_signal_step_agrees_with_the_sp_bench():
    print(f"\n{WINDOWS.name} against il_tx_ant = {SP_IL_TX_ANT_TT} dB of the sp bench at tt", flush=True)
    assert agreement(p1db) <= s21_agreement.AGREE_DB


@pytest.mark.parametrize("fault", ["p1db_power_doubled.patch", "p1db_ports_swapped.patch"])
def test_hand_check_catches_a_planted_fault(tmp_path, fault):
    print(f"\n{fault} applied to a copy of the bench", flush=True)
    copy = tmp_path / "project"
    (copy / "ditlay" / "measure").mkdir(parents=True)
    shutil.copy(ROOT / "ditlay" / "measure" / "p1db.py", copy / "ditlay" / "measure" / "p1db.py")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("ditlay.measure.p1db_fault", copy / "ditlay" / "measure" / "p1db.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    difference = agreement(module)
    print(f"{difference:.4f} dB from the sp bench", flush=True)
    assert difference > s21_agreement.AGREE_DB


def agreement(module):
    """How far the recorded step's loss lies from the sp bench's, in dB."""
    points = module.WINDOW_PERIODS * module.STEPS_PER_PERIOD
    output, source = module.read_windows(WINDOWS, points)
    window = slice(points, 2 * points)
    loss = -module.gain(module.fundamental(output[window], module.WINDOW_PERIODS),
                        module.fundamental(source[window], module.WINDOW_PERIODS))
    print(f"loss {loss:.4f} dB, sp {SP_IL_TX_ANT_TT} dB", flush=True)
    return abs(loss - SP_IL_TX_ANT_TT)


# Reading a step


def cell_lines(count=CELLS, **change):
    """The peak and window lines of a step of count cells, with changes."""
    values = {"vgs": 3.3, "vds": 1.0, "nwell": 1.0, "gate_first": 3.3, "gate_second": 3.3, "body_first": 0.0,
              "body_second": 0.0, "nwell_first": 3.3, "nwell_second": 3.3}
    values.update(change)
    lines = []
    for word, names in (("cell", ("vgs", "vds", "nwell")), ("window", tuple(values)[3:])):
        for index in range(1, count + 1):
            lines.append(f"{word} {index} " + " ".join(f"{name} = {values[name]}" for name in names))
    return "\n".join(lines)


def well_lines(count=CELLS):
    return "\n".join(f"body{index} = 1e-7\nnwell{index} = 3.3" for index in range(1, count + 1))


NETS = [("body", "nwell", 1.0, 1.0)] * CELLS


@pytest.fixture
def folder(tmp_path):
    shutil.copy(WINDOWS, tmp_path / "windows.txt")
    return tmp_path


def test_step_is_read(folder):
    made = p1db.read_step(well_lines() + "\nend_time = 9.8e-08\n" + cell_lines(), folder, 0.0, CELLS, NETS, 3.3)
    print(f"\ngain {made.gain_db:.4f} dB, {made.wells_attached} wells", flush=True)
    assert made.wells_attached == CELLS
    assert made.gain_db == pytest.approx(-SP_IL_TX_ANT_TT, abs=0.05)
    assert not made.stressed


@pytest.mark.parametrize("text, message", [
    ("doAnalyses: TRAN:  Timestep too small; time = 8.08e-09", "failed"),
    ("tran simulation(s) aborted", "failed"),
    ("stopped before the end of the run", "no stop condition"),
])
def test_failed_or_unexplained_step_is_an_error(folder, text, message):
    print(f"\n{text!r}", flush=True)
    with pytest.raises(p1db.P1dbError, match=message):
        p1db.read_step(well_lines() + "\n" + text + "\n" + cell_lines(), folder, 25.0, CELLS, NETS, 3.3)


def test_stopped_step_is_a_limit_passed(folder):
    peaks = "\n".join(line for line in cell_lines(nwell=-0.1002).splitlines() if line.startswith("cell"))
    text = well_lines() + "\n3 : condition met: stop  when v(xdut.xtx_series.xcell1.nwell) < -0.1\n" \
        + peaks + "\nstopped before the end of the run\n"
    made = p1db.read_step(text, folder, 25.0, CELLS, NETS, 3.3)
    print(f"\n{p1db.describe(made, made)}", flush=True)
    assert made.stopped and made.stressed
    assert made.worst_vds == 1.0 and math.isnan(made.gain_db)


@pytest.mark.parametrize("change", ["missing cell", "garbled value", "nan", "missing figure", "cell twice",
                                    "missing window", "garbled window"])
def test_garbled_cell_lines_are_an_error(folder, change):
    lines = cell_lines()
    if change == "missing cell":
        lines = cell_lines(CELLS - 1)
    elif change == "garbled value":
        lines = cell_lines(vds="high")
    elif change == "nan":
        lines = cell_lines(vgs="nan")
    elif change == "missing figure":
        lines = lines.replace(" nwell_second = 3.3", "")
    elif change == "cell twice":
        lines += "\n" + cell_lines(1).splitlines()[0]
    elif change == "missing window":
        lines = "\n".join(line for line in lines.splitlines() if not line.startswith("window 5 "))
    else:
        lines = lines.replace("window 5 gate_first = 3.3", "window 5 gate_first = high")
    print(f"\n{change}", flush=True)
    with pytest.raises(p1db.P1dbError):
        p1db.read_step(well_lines() + "\n" + lines, folder, 20.0, CELLS, NETS, 3.3)


@pytest.mark.parametrize("change", ["missing", "short", "garbled"])
def test_missing_or_short_windows_are_an_error(tmp_path, change):
    path = tmp_path / "windows.txt"
    if change == "short":
        path.write_text("\n".join(WINDOWS.read_text().splitlines()[:100]) + "\n")
    elif change == "garbled":
        path.write_text(WINDOWS.read_text().replace("e-0", "x-0", 1))
    print(f"\nwindows file {change}", flush=True)
    with pytest.raises(p1db.P1dbError):
        p1db.read_windows(path, p1db.WINDOW_PERIODS * p1db.STEPS_PER_PERIOD)


def test_cells_follow_the_design_point():
    cells = p1db.cells()
    print(f"\n{len(cells)} cells, the first {cells[0]}", flush=True)
    assert len(cells) == CELLS
    assert cells[0] == p1db.Cell("xdut.xrx_series.xcell1", "xdut.xrx_series.xcell1.gate", "xdut.xrx_series.n1", "ant")
    assert cells[7].drain == "vss"


# One step on the switch's schematic


def test_stress_limit_comes_before_30_dbm_at_ff_hot(built, tmp_path):
    print("\none step of 30 dBm at ff_hot on the switch's schematic (design review R10)", flush=True)
    header = spice.corner_header(tmp_path, process="ff", temp=125, res="bcs", cap="wcs")
    table = built / "wells" / "trcal_switch.spice"
    switch_cells = p1db.cells()
    deck = p1db.step_deck(header, built / "netlist" / "trcal_switch.spice", table, "hier", switch_cells, 30.0, 3.3)
    text = p1db.simulate(deck, tmp_path / "step", "step")
    made = p1db.read_step(text, tmp_path / "step", 30.0, len(switch_cells),
                          wells.read_table(table, "hier"), 3.3)
    print(f"stopped {made.stopped}, peak |Vds| {made.worst_vds}, lowest n-well {made.lowest_nwell}", flush=True)
    assert made.stressed


@pytest.mark.parametrize("temperature, step_volts", [(125, -0.127), (27, -0.255), (-40, -0.338)])
def test_nwell_floor_lies_above_the_kits_charge_step(tmp_path, temperature, step_volts):
    print(f"\nthe kit's isolbox at {temperature} C, its n-well swept from 0.5 V to -0.5 V in 10 ns", flush=True)
    models = spice.kit().ngspice / "models"
    deck = "\n".join([
        "* n-well of an isolbox swept through forward bias",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        f".temp {temperature}",
        "vnwell nwell 0 dc 0.5 pwl(0 0.5 10n -0.5)",
        "xwell nwell nwell 0 isolbox l=74.1u w=15.21u",
        ".control",
        "tran 1p 10n",
        "let current = -i(vnwell)",
        "wrdata sweep.txt current v(nwell)",
        ".endc",
        ".end",
    ])
    spice.run(deck, tmp_path, "sweep")
    data = numpy.loadtxt(tmp_path / "sweep.txt")
    current, volts = data[:, 1], data[:, 3]

    # The charge step rings as a current of milliamperes, where the junction
    # otherwise draws tens of microamperes
    jump = volts[numpy.argmax(abs(current) > 1e-3)]
    print(f"current first over 1 mA at {jump:.4f} V", flush=True)
    assert jump == pytest.approx(step_volts, abs=0.005)
    assert jump < p1db.NWELL_FLOOR
