"""Monte Carlo summary of the Cal loss"""

import statistics
from pathlib import Path

import pytest
from conftest import values_csv

from ditlay.measure import monte_carlo

ROOT = Path(__file__).resolve().parents[1]


def sampled(numbers, netlist="schematic"):
    """read_values' form of the row's samples 1, 2, ... with the given values."""
    return {monte_carlo.ROW: {f"tt sample {index} ({netlist})": number for index, number in enumerate(numbers, 1)}}


def test_figures_of_five_samples_against_a_hand_calculation():
    numbers = [19.5, 19.9, 20.1, 19.7, 20.3]
    summary = monte_carlo.summarise(sampled(numbers), 5, 18.0, 22.0)
    print("\n" + "\n".join(summary.lines()), flush=True)
    assert summary.mean == pytest.approx(sum(numbers) / 5)
    assert summary.sigma == pytest.approx((sum((number - 19.9) ** 2 for number in numbers) / 4) ** 0.5)
    assert (summary.least, summary.greatest) == (19.5, 20.3)
    assert summary.within == 5 and summary.netlist == "schematic"


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_and_greatest_in_either_order(order):
    numbers = [18.9, 19.4, 21.2]
    if order == "falling":
        numbers.reverse()
    summary = monte_carlo.summarise(sampled(numbers), 3, 18.0, 22.0)
    print(f"\n{order}: least {summary.least}, greatest {summary.greatest}", flush=True)
    assert (summary.least, summary.greatest) == (18.9, 21.2)


def test_yield_counts_a_sample_just_past_each_limit_out_and_one_on_it_in():
    numbers = [17.999, 18.0, 20.0, 22.0, 22.001]
    summary = monte_carlo.summarise(sampled(numbers), 5, 18.0, 22.0)
    print(f"\n{summary.within} of {summary.count} within 18 to 22 dB", flush=True)
    assert summary.within == 3
    assert summary.yield_fraction == pytest.approx(0.6)


@pytest.mark.parametrize("case", ["missing", "extra", "two_netlists", "one_sample", "no_row"])
def test_samples_that_cannot_be_summarised_fail(case):
    print(f"\nsamples: {case}", flush=True)
    found = sampled([19.5, 19.9, 20.1])
    count = 3
    if case == "missing":
        del found[monte_carlo.ROW]["tt sample 2 (schematic)"]
    elif case == "extra":
        found[monte_carlo.ROW]["tt sample 4 (schematic)"] = 20.0
    elif case == "two_netlists":
        found[monte_carlo.ROW]["tt sample 3 (layout)"] = found[monte_carlo.ROW].pop("tt sample 3 (schematic)")
    elif case == "one_sample":
        count = 1
    elif case == "no_row":
        found = {"loss_cal_rx": {"tt (schematic)": 19.8}}
    with pytest.raises(monte_carlo.MonteCarloError):
        monte_carlo.summarise(found, count, 18.0, 22.0)


def test_limits_are_the_specifications():
    low, high = monte_carlo.limits(ROOT / "signoff" / "trcal_switch.limits.toml")
    print(f"\n{monte_carlo.ROW}: {low} to {high} dB", flush=True)
    assert (low, high) == (18.0, 22.0)


def test_command_summarises_a_values_file(tmp_path, capsys):
    rows = {monte_carlo.ROW: {f"tt sample {index}": 19.0 + index / 10 for index in range(1, 5)},
            "loss_cal_rx": {"tt": 19.8}}
    path = values_csv(tmp_path, rows)
    assert monte_carlo.main(["--samples", "4", "--values", str(path)]) == 0
    output = capsys.readouterr().out
    print(output, flush=True)
    assert "yield     4 of 4" in output
    assert f"mean      {statistics.fmean([19.1, 19.2, 19.3, 19.4]):.4f} dB" in output


@pytest.mark.parametrize("case", ["missing", "garbled", "fewer"])
def test_command_fails_on_a_values_file_it_cannot_summarise(tmp_path, capsys, case):
    rows = {monte_carlo.ROW: {f"tt sample {index}": 19.5 for index in range(1, 5)}}
    path = values_csv(tmp_path, rows)
    samples = "4"
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        path.write_text(path.read_text().replace("19.5", "nineteen", 1))
    elif case == "fewer":
        samples = "5"
    assert monte_carlo.main(["--samples", samples, "--values", str(path)]) == 1
    error = capsys.readouterr().err
    print(f"\n{case}: {error}", flush=True)
    assert "FAIL" in error



def test_three_samples_through_signoff_sim(built, signoff_command, capsys):
    print("\nmake mc's command with three samples", flush=True)
    assert monte_carlo.main(["--samples", "3"]) == 0
    output = capsys.readouterr().out
    print(output, flush=True)
    assert "over 3 samples at tt" in output and "yield     3 of 3" in output
