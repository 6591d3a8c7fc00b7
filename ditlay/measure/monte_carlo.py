"""Monte Carlo of the Cal loss

`python -m ditlay.measure.monte_carlo --samples N` runs N fixed-seed mismatch
samples of the sp bench at tt with `signoff sim`, and prints the Cal to Rx
loss's mean, sigma, least and greatest, and the yield against the
specification's limits of loss_cal_rx_mc. `make mc RUNS=N` calls it.
"""

import argparse
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .corner_summary import LIMITS, SummaryError, read_limits
from .sparams import ROOT
from .values import ValuesError, read_values

CONFIG = Path("signoff/trcal_switch.toml")
VALUES = ROOT / "build" / "signoff" / "trcal_switch.sim.sp" / "spec" / "values.csv"
ROW = "loss_cal_rx_mc"
CORNER = "tt"

_SAMPLE = re.compile(rf"^{CORNER} sample (\d+) \((.+)\)$")


class MonteCarloError(ValuesError):
    """Samples that the summary cannot read: missing, repeated or garbled."""


@dataclass(frozen=True)
class Summary:
    """The samples of the Cal loss against the row's limits."""

    count: int
    mean: float
    sigma: float
    least: float
    greatest: float
    within: int
    low: float
    high: float
    netlist: str

    @property
    def yield_fraction(self):
        return self.within / self.count

    def lines(self):
        return [
            f"{ROW} over {self.count} samples at {CORNER} ({self.netlist}):",
            f"  mean      {self.mean:.4f} dB",
            f"  sigma     {self.sigma:.4f} dB",
            f"  least     {self.least:.4f} dB",
            f"  greatest  {self.greatest:.4f} dB",
            f"  yield     {self.within} of {self.count} ({100 * self.yield_fraction:.1f} %) within "
            f"{self.low:g} to {self.high:g} dB",
        ]


def samples(values, count):
    """The row's value of every sample 1 to count, and the netlist they were run on."""
    found, netlists = {}, set()
    for key, value in values.get(ROW, {}).items():
        match = _SAMPLE.match(key)
        if not match:
            continue
        number = int(match.group(1))
        if number in found:
            raise MonteCarloError(f"{ROW} sample {number} has two values")
        found[number] = value
        netlists.add(match.group(2))
    missing = sorted(set(range(1, count + 1)) - set(found))
    if missing:
        raise MonteCarloError(f"{ROW} has {len(found)} samples at {CORNER}; missing {missing[:10]}"
                              f"{' and more' if len(missing) > 10 else ''}")
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise MonteCarloError(f"{ROW} has samples past {count}: {extra[:10]}")
    if len(netlists) != 1:
        raise MonteCarloError(f"{ROW}'s samples were run on {sorted(netlists)}, not one netlist")
    return [found[number] for number in range(1, count + 1)], netlists.pop()


def summarise(values, count, low, high):
    """A Summary of count samples against the limits low and high."""
    if count < 2:
        raise MonteCarloError(f"{count} samples give no sigma")
    numbers, netlist = samples(values, count)
    within = sum(1 for number in numbers if low <= number <= high)
    return Summary(count, statistics.fmean(numbers), statistics.stdev(numbers), min(numbers), max(numbers),
                   within, low, high, netlist)


def limits(path=ROOT / LIMITS):
    """The row's least and greatest value from the limits file."""
    try:
        _, low = read_limits(path, rows=((ROW, "min"),))
        _, high = read_limits(path, rows=((ROW, "max"),))
    except SummaryError as error:
        raise MonteCarloError(str(error)) from None
    return low[ROW].value, high[ROW].value


def run(count):
    """signoff sim of the sp bench at tt with count samples.

    signoff sim exits with 1 where a sample misses the row's limits, which the
    summary counts, and a run that failed leaves its sample missing, which the
    summary refuses.
    """
    command = ["signoff", "sim", str(CONFIG), "sp", "--corner", CORNER, "--samples", str(count)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"row {ROW}") or line.startswith("Not a sign-off"):
            print(line, flush=True)
    if result.returncode not in (0, 1):
        raise MonteCarloError(f"signoff sim exited with {result.returncode}: {result.stderr[-800:]}")


def main(argv=None):
    """python -m ditlay.measure.monte_carlo --samples N [--values FILE]"""
    parser = argparse.ArgumentParser(prog="python -m ditlay.measure.monte_carlo")
    parser.add_argument("--samples", type=int, required=True, help="fixed-seed samples of the sp bench at tt")
    parser.add_argument("--values", type=Path, help="summarise this values file and run nothing")
    arguments = parser.parse_args(argv)
    try:
        if arguments.values is None:
            run(arguments.samples)
        low, high = limits()
        summary = summarise(read_values(arguments.values or VALUES), arguments.samples, low, high)
    except (MonteCarloError, ValuesError, OSError) as error:
        print(f"monte_carlo: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
