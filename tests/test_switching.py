"""switching bench: its deck, the times and couplings, and runs of the switch with planted faults"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from ditlay import design, sizing, spice
from ditlay.blocks import trcal_switch
from ditlay.measure import sparams, switching, waveform

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

WELLS = 12
VDD = 3.3
STEP = 1 / switching.FREQUENCY / switching.STEPS_PER_PERIOD

# The limits of the specification that the bench reads
LOSS_LIMIT = 1.5
ISOLATION = 30.0


def waves(port_gain, edges=(10e-9,), stop=70e-9):
    """Waves of a run whose gain at a port follows port_gain(time), with a carrier of 1 V at the source."""
    time = numpy.arange(0, stop, STEP)
    ports = {"ant": numpy.zeros_like(time), "rx": numpy.zeros_like(time)}
    ports.update({port: gain(time) / 2 for port, gain in port_gain.items()})
    return switching.Waves(time, numpy.ones_like(time), ports, list(edges))


def rising(held, tau, edge=10e-9, floor=0.005):
    """A gain that rises from floor to held after the edge with one time constant."""
    return lambda time: numpy.where(time < edge, floor, held - (held - floor) * numpy.exp(-(time - edge) / tau))


def gate_time_constant(corner):
    """Rg Cg in ns of the design point's series cell at a corner, from the sizing study's Rg sweep.

    The study sweeps Rg alone about its base bias and names each swept arm as
    choose_bias does, so the cell is looked up by that name.
    """
    point = design.read()
    swept = sizing.candidate(point).with_bias(**{**sizing.BASE_BIAS, "rg": point.series.rg})
    _, tau = sizing.Tables.read().gate(swept.arm("series").name, "schematic", corner)
    return tau


# Deck


def test_committed_deck_equals_its_generator(built):
    print("\nbenches/switching.sp against python -m ditlay.measure.switching deck", flush=True)
    committed = (ROOT / "benches" / "switching.sp").read_text()
    assert committed == switching.deck(), "benches/switching.sp differs from python -m ditlay.measure.switching deck"


def test_window_runs_three_gate_time_constants_at_ss_hot():
    tau = gate_time_constant("ss_hot")
    print(f"\nthe series arm's Rg Cg at ss_hot with rppd wcs is {tau:.2f} ns; the window is "
          f"{switching.WINDOW * 1e9:g} ns", flush=True)
    assert switching.WINDOW >= 3 * tau * 1e-9


def test_second_edge_comes_after_the_first_window():
    rx_to_tx = next(run for run in switching.RUNS if run.name == "rx_to_tx")
    tx_to_rx = next(run for run in switching.RUNS if run.name == "tx_to_rx")
    second = switching.EDGE + switching.RISE / 2 + switching.WINDOW + switching.GAP
    print(f"\nsecond edge at {second * 1e9:g} ns; runs end at {rx_to_tx.stop * 1e9:g} and {tx_to_rx.stop * 1e9:g} ns",
          flush=True)
    assert tx_to_rx.stop < second
    assert rx_to_tx.stop >= second + switching.WINDOW


# Times


def test_time_of_one_time_constant_rise_is_tau_ln_10():
    tau = 7e-9
    found, below = switching.change_figures(waves({"ant": rising(0.9, tau)}), 10e-9, "ant", 0.9, LOSS_LIMIT)
    print(f"\nrise of {tau * 1e9:g} ns to 90 %: {found * 1e9:.4f} ns, hand {tau * math.log(10) * 1e9:.4f} ns; "
          f"end {below:.5f} dB below", flush=True)
    assert found == pytest.approx(tau * math.log((0.9 - 0.005) / (0.9 * 0.1)), rel=1e-3)
    assert found == pytest.approx(tau * math.log(10), rel=0.01)


@pytest.mark.parametrize("below, passes", [(0.09, True), (0.11, False)])
def test_window_end_just_within_and_just_past_the_held_level(below, passes):
    held = 0.9
    end = held * 10 ** (-below / 20)
    run = waves({"ant": rising(end, 3e-9)})
    print(f"\nthe window ends {below} dB below the held level", flush=True)
    if passes:
        switching.change_figures(run, 10e-9, "ant", held, LOSS_LIMIT)
    else:
        with pytest.raises(switching.SwitchingError, match="below the held level"):
            switching.change_figures(run, 10e-9, "ant", held, LOSS_LIMIT)


def test_path_that_settles_at_its_own_low_level_fails():
    # Design review R8: an envelope that settles at the off arm's leakage reaches 90 % of
    # its own final value at once, and only the held run's level shows that it never connected
    leak = 10 ** (-40 / 20)
    run = waves({"rx": rising(leak, 1e-9, floor=leak / 3)})
    print("\nthe Rx envelope settles 40 dB below a held level of -0.9 dB", flush=True)
    with pytest.raises(switching.SwitchingError, match="below the held level"):
        switching.change_figures(run, 10e-9, "rx", 10 ** (-0.9 / 20), LOSS_LIMIT)


@pytest.mark.parametrize("loss, passes", [(1.49, True), (1.51, False)])
def test_held_run_just_within_and_just_past_the_loss_limit(loss, passes):
    held = 10 ** (-loss / 20)
    run = waves({"ant": rising(held, 3e-9)})
    print(f"\nheld run at {loss} dB against the specification's {LOSS_LIMIT} dB", flush=True)
    if passes:
        switching.change_figures(run, 10e-9, "ant", held, LOSS_LIMIT)
    else:
        with pytest.raises(switching.SwitchingError, match="no on state"):
            switching.change_figures(run, 10e-9, "ant", held, LOSS_LIMIT)


def test_envelope_that_dips_under_90_percent_late_counts_from_the_dip():
    held = 0.9

    def dipping(time):
        gain = rising(held, 2e-9)(time)
        return numpy.where((time > 30e-9) & (time < 32e-9), 0.7, gain)

    found, _ = switching.change_figures(waves({"ant": dipping}), 10e-9, "ant", held, LOSS_LIMIT)
    print(f"\na dip from 30 to 32 ns: the time is {found * 1e9:.3f} ns", flush=True)
    assert found == pytest.approx(22e-9, abs=2 * STEP)


# Coupling


def test_coupling_peak_and_guard_of_a_bump():
    quiet = 10 ** (-44 / 20)

    def bump(time):
        return quiet + 10 ** (-20 / 20) * numpy.exp(-((time - 18e-9) / 3e-9) ** 2)

    peak, guard = switching.coupling_figures(waves({"rx": bump}), 10e-9, ISOLATION)
    # Hand: the bump falls to -30 dB where exp(-x^2) = 10^(-0.5) - quiet / 10^(-1)
    spread = math.sqrt(-math.log((10 ** (-30 / 20) - quiet) / 10 ** (-20 / 20)))
    hand = 18e-9 + 3e-9 * spread - 10e-9
    print(f"\npeak {peak:.3f} dB, guard {guard * 1e9:.3f} ns, hand {hand * 1e9:.3f} ns", flush=True)
    assert peak == pytest.approx(20 * math.log10(quiet + 0.1), abs=0.01)
    assert guard == pytest.approx(hand, abs=2 * STEP)


def test_coupling_that_never_rises_past_the_isolation_needs_no_guard():
    print("\ncoupling at -44 dB throughout", flush=True)
    peak, guard = switching.coupling_figures(waves({"rx": lambda time: numpy.full_like(time, 10 ** (-44 / 20))}),
                                             10e-9, ISOLATION)
    assert guard == 0.0 and peak == pytest.approx(-44.0)


def test_coupling_that_ends_the_window_over_the_isolation_fails():
    print("\ncoupling at -25 dB at the end of the window", flush=True)
    loud = waves({"rx": lambda time: numpy.full_like(time, 10 ** (-25 / 20))})
    with pytest.raises(switching.SwitchingError, match="isolation"):
        switching.coupling_figures(loud, 10e-9, ISOLATION)


# Control edges


@pytest.mark.parametrize("order", ["rising first", "falling first"])
def test_edges_are_read_at_half_the_supply_in_either_direction(order):
    time = numpy.linspace(0, 100e-9, 1001)
    control = numpy.where((time > 20e-9) & (time < 60e-9), VDD, 0.0)
    if order == "falling first":
        control = VDD - control
    found = switching.edges(time, control, VDD)
    print(f"\n{order}: edges at {[round(edge * 1e9, 3) for edge in found]} ns", flush=True)
    assert found == pytest.approx([20.05e-9, 59.95e-9], abs=1e-12)


def test_run_files_missing_fail(tmp_path):
    print("\na run folder with no files", flush=True)
    with pytest.raises(waveform.WaveformError):
        switching.figures(attached_wells(), WELLS, VDD, tmp_path)


def attached_wells():
    """Every run's well lines with every well attached."""
    values = {}
    for run in switching.RUNS:
        for index in range(1, WELLS + 1):
            values[f"well_{run.name}_{index}_body"] = 1e-5
            values[f"well_{run.name}_{index}_nwell"] = VDD - 1e-5
    return values


# The bench on the switch's schematic at ss_hot


def run_bench(folder, netlist, table):
    """The deck at ss_hot with rppd wcs, as signoff runs it, and the post script's figures."""
    header = spice.corner_header(folder, process="ss", temp=125, res="wcs", cap="bcs")
    body = switching.deck().replace("$ROOT/", f"{ROOT}/")
    deck = f"* Switching at ss_hot\n.include {header}\n.include {netlist}\n" + body.split("\n", 1)[1]
    print(f"running the switching deck on {netlist} at ss_hot", flush=True)
    output = spice.run(deck, folder, "switching", timeout=900)
    wells_count = len(trcal_switch.well_list(trcal_switch.SIZES[0]))
    return switching.figures(sparams.read_log(output, ("well_",)), wells_count, VDD, folder)


@pytest.fixture(scope="module")
def bench_at_ss_hot(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("switching_ss_hot")
    return run_bench(folder, built / "netlist" / "trcal_switch.spice", built / "wells" / "trcal_switch.spice")


def test_bench_on_the_schematic_at_ss_hot(bench_at_ss_hot):
    result = bench_at_ss_hot
    print("\n" + "\n".join(f"{name} = {value:.4g}" for name, value in result.items()), flush=True)
    assert result["wells_attached"] == WELLS
    assert 5 < result["t_rx_to_tx_ns"] < switching.WINDOW * 1e9
    assert 5 < result["t_tx_to_rx_ns"] < switching.WINDOW * 1e9


def threshold(folder, drain=0.05):
    """Threshold of the series cell's device at ss_hot from a DC sweep at a small drain voltage: the
    tangent at the steepest transconductance, extrapolated to zero current, less half the drain voltage."""
    device = design.read().series
    header = spice.corner_header(folder, process="ss", temp=125, res="wcs", cap="bcs")
    deck = "\n".join([
        "* Threshold of the series cell's device",
        f".include {header}",
        f"vdrain drain 0 dc {drain}",
        "vgate gate 0 dc 0",
        f"xm drain gate 0 0 sg13_hv_nmos w={device.finger_width * device.fingers}u l=0.45u ng={device.fingers}",
        ".control",
        "dc vgate 0 3.3 0.005",
        "wrdata sweep.txt -i(vdrain)",
        ".endc",
        ".end",
    ])
    spice.run(deck, folder, "threshold")
    gate, (current,) = waveform.read_wrdata(folder / "sweep.txt", 1)
    slope = numpy.gradient(current, gate)
    steepest = int(numpy.argmax(slope))
    return float(gate[steepest] - current[steepest] / slope[steepest] - drain / 2)


def test_switching_time_against_rg_cg_at_ss_hot(bench_at_ss_hot, tmp_path):
    # Hand calculation (design review M4): the old series arm stops loading the antenna once
    # its gate has fallen from VDD to the threshold through Rg, t = Rg Cg ln(VDD / Vth), with
    # Cg the on cell's from the sizing tables at the same corner
    tau = gate_time_constant("ss_hot")
    vth = threshold(tmp_path)
    hand = tau * math.log(VDD / vth)
    print(f"\nRg Cg {tau:.3f} ns, Vth {vth:.3f} V: hand {hand:.2f} ns; the bench "
          f"{bench_at_ss_hot['t_rx_to_tx_ns']:.2f} and {bench_at_ss_hot['t_tx_to_rx_ns']:.2f} ns", flush=True)
    for name in ("t_rx_to_tx_ns", "t_tx_to_rx_ns"):
        assert bench_at_ss_hot[name] / hand == pytest.approx(1.0, abs=0.25)


@pytest.mark.parametrize("fault", ["rxse_held_low.patch", "rx_series_rg_twenty.patch"])
def test_planted_fault_fails_the_bench(built, tmp_path, fault):
    print(f"\n{fault} applied to a copy of the project", flush=True)
    copy = tmp_path / "project"
    for folder in ("ditlay", "design"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # The patched switch's netlist, from the copy
    netlist = tmp_path / "trcal_switch.spice"
    script = ("import sys\nfrom pathlib import Path\nfrom ditlay import build\nfrom ditlay.blocks import trcal_switch\n"
              "build.write_netlist(trcal_switch.netlist(trcal_switch.SIZES[0]), Path(sys.argv[1]))\n")
    result = subprocess.run([sys.executable, "-c", script, str(netlist)], cwd=copy, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy), "PDK": "ihp-sg13g2",
                                 "PDK_ROOT": str(spice.kit().root)})
    assert result.returncode == 0, result.stdout + result.stderr

    with pytest.raises(switching.SwitchingError) as caught:
        run_bench(tmp_path / "run", netlist, built / "wells" / "trcal_switch.spice")
    print(f"the bench fails: {caught.value}", flush=True)
