"""Input 1 dB compression of the switch"""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import design, spice, wells
from ..blocks import trcal_switch
from . import print_figures, ron_coff, signoff_arguments, signoff_parser

# Carrier in Hz, and the port impedance in Ohm
FREQUENCY = 2.45e9
IMPEDANCE = 50.0

# Time step as a fraction of the carrier period. At ss_hot and 24 dBm, T/32
# gave the gain within 0.0022 dB and the peak |Vds| within 0.011 V of T/64,
# in 59 % of the time.
STEPS_PER_PERIOD = 32

# Carrier periods of one step: the amplitude ramp, the whole run, and each of
# the two windows that the settling test compares at its end. The n-wells
# settle slowest, through Rnw of 25 kOhm. A ramp faster than they follow
# pulls them low at the start: at ss_hot and 24 dBm the lowest n-well was
# -0.003 V with a ramp of 20 periods and 0.032 V with 60.
RAMP_PERIODS = 60
PERIODS = 240
WINDOW_PERIODS = 20

# Available source power of each coarse step in dBm. The first is the
# small-signal reference of the gain and the last is the sweep's top.
COARSE_DBM = (0.0, 12.0, 18.0, 21.0, 24.0, 27.0, 30.0)

# Transient runs of the whole sweep, and the bracket at which refining stops, in dB
MOST_STEPS = 12
RESOLUTION_DB = 0.25

# Compression that defines the point, in dB
COMPRESSION_DB = 1.0

# Peak |Vgs| and |Vds| that a thick-oxide cell may take, in V
DEVICE_LIMIT = 3.6

# Lowest n-well voltage of a step, in V. ngspice's level-1 diode takes the
# area junction's charge term for a forward-biased sidewall, so the charge of
# the kit's isolbox steps where the n-well to substrate corner junction passes
# half its built-in potential: 0.127 V forward at 125 C, 0.255 V at 27 C and
# 0.338 V at -40 C. A transient that crosses the step stops with "Timestep too
# small". The floor keeps every step above it at all five corners.
NWELL_FLOOR = -0.1

# Settling test between the two windows: the fundamental at ANT in dB, and
# the mean of every gate, body and n-well in V
SETTLED_DB = 0.01
SETTLED_VOLTS = 0.01

# Figures of a printed line of a step
_PAIR = re.compile(r"([a-z_0-9]+) = (\S+)")


class P1dbError(RuntimeError):
    """A sweep that gives no figure: a failed or unsettled step, or output that cannot be read."""


@dataclass(frozen=True)
class Cell:
    """One switch cell of the switch, by its nodes in the bench."""

    path: str
    gate: str
    drain: str
    source: str

    @property
    def nwell(self):
        return f"{self.path}.nwell"

    @property
    def body(self):
        return f"{self.path}.body"


@dataclass
class Step:
    """What one transient at one source power gave."""

    power_dbm: float
    stopped: bool
    peak_vgs: list
    peak_vds: list
    least_nwell: list
    gain_db: float = math.nan
    wells_attached: int = 0
    settling: dict = field(default_factory=dict)

    @property
    def worst_vgs(self):
        return max(self.peak_vgs)

    @property
    def worst_vds(self):
        return max(self.peak_vds)

    @property
    def lowest_nwell(self):
        return min(self.least_nwell)

    @property
    def stressed(self):
        """True where a cell's voltage passed its limit or an n-well fell below the floor."""
        return (self.stopped or self.worst_vgs > DEVICE_LIMIT or self.worst_vds > DEVICE_LIMIT
                or self.lowest_nwell < NWELL_FLOOR)


# Bench


def cells(point=None):
    """Every switch cell of the switch at a design point, with its gate, drain and source node."""
    point = point or design.read()
    params = trcal_switch.SwitchParams(point)

    def node(net, arm):
        if net == "VSS":
            return "vss"
        if net in trcal_switch.PORTS:
            return net.lower()
        if net.startswith("n") and net[1:].isdigit():
            return f"xdut.x{arm}.{net}"
        return f"xdut.{net}"

    result = []
    for arm, entry, first, second, _ in trcal_switch.ARMS:
        count = params.arm(entry).cells
        links = [first] + [f"n{index}" for index in range(1, count)] + [second]
        for index in range(count):
            path = f"xdut.x{arm}.xcell{index + 1}"
            result.append(Cell(path, f"{path}.gate", node(links[index + 1], arm), node(links[index], arm)))
    return result


def step_deck(header, netlist, table, form, switch_cells, power_dbm, vdd):
    """One step of the sweep as a plain ngspice deck: Tx mode, the source at TX, 50 Ohm at every other port."""
    period = 1 / FREQUENCY
    step = period / STEPS_PER_PERIOD
    stop = PERIODS * period
    window = WINDOW_PERIODS * STEPS_PER_PERIOD
    numbers = " ".join(str(number) for number in range(1, len(switch_cells) + 1))
    nets = wells.read_table(table, form)
    lines = [
        f"* P1dB step at {power_dbm:g} dBm: Tx to Ant in Tx mode",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".param pin_dbm = {power_dbm!r}",
        f".param amplitude = {{sqrt(8 * {IMPEDANCE} * 1e-3 * pwr(10, pin_dbm / 10))}}",
        "",
        "* Tx mode",
        f"vvdd vdd 0 dc {vdd}",
        f"vb1 b1 0 dc {vdd}",
        "vb0 b0 0 dc 0",
        "",
        f"* Source of available power pin_dbm, its amplitude ramped over {RAMP_PERIODS} periods",
        f"bsource sourcetx 0 v = amplitude * sin(2 * pi * {FREQUENCY!r} * time)"
        f" * min(time * {FREQUENCY!r} / {RAMP_PERIODS}, 1)",
        f"rsource sourcetx tx {IMPEDANCE}",
        f"rant ant 0 {IMPEDANCE}",
        f"rrx rx 0 {IMPEDANCE}",
        f"rcal cal 0 {IMPEDANCE}",
        "",
        "* v(0) is no vector, so the cells' VSS ends are probed at a node held at 0 V",
        "vvss vss 0 dc 0",
        f"{wells.DUT} ant tx rx cal b1 b0 vdd 0 trcal_switch",
        f".include {wells.section_path(Path(table).resolve(), form)}",
        "",
        ".control",
        "set numdgt=10",
        "",
        "* Wells at the operating point",
    ]
    lines += ron_coff.well_lines(nets)
    lines += [
        "",
        "* Stop where an n-well falls below the floor, before the kit's junction charge steps",
    ]
    lines += [f"stop when v({cell.nwell}) < {NWELL_FLOOR}" for cell in switch_cells]
    lines += [
        "",
        f"* {PERIODS} periods, all kept: ngspice checks the stop conditions only on kept points",
        f"tran {step!r} {stop!r} 0 {step!r}",
        "let end_time = time[length(time) - 1]",
        "print end_time",
        "",
        "* linearize makes a new plot, so the end time goes on in a variable",
        "set end_time = $&end_time",
        "",
        "* Peak |Vgs| and |Vds| of every cell and its lowest n-well, over the run up to its end or stop",
        "linearize",
        f"set cells = ( {' '.join(cell.path for cell in switch_cells)} )",
        f"set drains = ( {' '.join(cell.drain for cell in switch_cells)} )",
        f"set sources = ( {' '.join(cell.source for cell in switch_cells)} )",
        f"foreach index {numbers}",
        "  set cell = $cells[$index]",
        "  set drain = $drains[$index]",
        "  set source = $sources[$index]",
        "  let vgs = max(vecmax(abs(v({$cell}.gate) - v($drain))), vecmax(abs(v({$cell}.gate) - v($source))))",
        "  let vds = vecmax(abs(v($drain) - v($source)))",
        "  let nwell = vecmin(v({$cell}.nwell))",
        '  echo "cell $index vgs = $&vgs vds = $&vds nwell = $&nwell"',
        "end",
        "",
        f"if $end_time < {stop - step / 2!r}",
        '  echo "stopped before the end of the run"',
        "else",
        "",
        f"* Mean of every gate, body and n-well over each of the last two windows of {WINDOW_PERIODS} periods",
        "let points = length(time)",
        f"let second = points - {window}",
        f"let first = second - {window}",
        f"foreach index {numbers}",
        "  set cell = $cells[$index]",
        "  let gate_first = mean(v({$cell}.gate)[first, second - 1])",
        "  let gate_second = mean(v({$cell}.gate)[second, points - 1])",
        "  let body_first = mean(v({$cell}.body)[first, second - 1])",
        "  let body_second = mean(v({$cell}.body)[second, points - 1])",
        "  let nwell_first = mean(v({$cell}.nwell)[first, second - 1])",
        "  let nwell_second = mean(v({$cell}.nwell)[second, points - 1])",
        '  echo "window $index gate_first = $&gate_first gate_second = $&gate_second'
        ' body_first = $&body_first body_second = $&body_second nwell_first = $&nwell_first'
        ' nwell_second = $&nwell_second"',
        "end",
        "",
        "* Both windows of ANT and the source, for the fundamental",
        "wrdata windows.txt v(ant) v(sourcetx)",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Figures of a step


def fundamental(samples, periods):
    """Amplitude of the carrier in samples that span a whole number of its periods, by FFT."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < 4 * periods or not numpy.all(numpy.isfinite(samples)):
        raise P1dbError(f"{samples.size} samples over {periods} periods hold no fundamental")
    spectrum = numpy.fft.rfft(samples)
    return 2 * abs(spectrum[periods]) / samples.size


def read_windows(path, points):
    """ANT and source samples of both windows, from the step's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise P1dbError(f"the step wrote no {path.name}")
    try:
        data = numpy.loadtxt(path)
    except ValueError as error:
        raise P1dbError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 2 * points:
        raise P1dbError(f"{path} holds {data.shape} values, not two windows of {points} points of ANT and the source")
    data = data[-2 * points:]
    return data[:, 1], data[:, 3]


def gain(output_amplitude, source_amplitude):
    """Transducer gain in dB: power into the load over the source's available power."""
    delivered = output_amplitude ** 2 / (2 * IMPEDANCE)
    available = source_amplitude ** 2 / (8 * IMPEDANCE)
    if not (delivered > 0 and available > 0):
        raise P1dbError(f"no gain from amplitudes {output_amplitude!r} and {source_amplitude!r}")
    return 10 * math.log10(delivered / available)


def read_lines(text, word, names, power_dbm, cell_count):
    """{cell: {name: value}} of the lines that begin with word, one for every cell."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^{word} (\d+) (.*)$", line.strip())
        if match:
            index = int(match.group(1))
            if index in values:
                raise P1dbError(f"{word} {index} is printed twice at {power_dbm:g} dBm")
            try:
                values[index] = {name: float(number) for name, number in _PAIR.findall(match.group(2))}
            except ValueError:
                raise P1dbError(f"{word} {index} at {power_dbm:g} dBm is not understood: {line.strip()}") from None
    if sorted(values) != list(range(1, cell_count + 1)):
        raise P1dbError(f"the step at {power_dbm:g} dBm printed {word} lines {sorted(values)}, not 1 to {cell_count}")
    for index, figures in values.items():
        if set(figures) != set(names) or not all(math.isfinite(value) for value in figures.values()):
            raise P1dbError(f"{word} {index} at {power_dbm:g} dBm printed {figures}")
    return [values[index] for index in range(1, cell_count + 1)]


def read_step(text, folder, power_dbm, cell_count, nets, vdd):
    """A Step from what a step printed and wrote."""
    if "Timestep too small" in text or "simulation(s) aborted" in text:
        raise P1dbError(f"the step at {power_dbm:g} dBm failed: {_failure(text)}")
    stopped = "stopped before the end of the run" in text
    if stopped and "condition met: stop" not in text:
        raise P1dbError(f"the step at {power_dbm:g} dBm ended early with no stop condition met")

    # Peaks of every cell
    peaks = read_lines(text, "cell", ("vgs", "vds", "nwell"), power_dbm, cell_count)
    step = Step(power_dbm, stopped, [cell["vgs"] for cell in peaks], [cell["vds"] for cell in peaks],
                [cell["nwell"] for cell in peaks], wells_attached=ron_coff.attached(text, nets, vdd))
    if stopped:
        return step

    # Fundamental of each window
    points = WINDOW_PERIODS * STEPS_PER_PERIOD
    output, source = read_windows(Path(folder) / "windows.txt", points)
    gains = [gain(fundamental(output[part], WINDOW_PERIODS), fundamental(source[part], WINDOW_PERIODS))
             for part in (slice(0, points), slice(points, 2 * points))]
    step.gain_db = gains[1]

    # Settling between the windows
    names = tuple(f"{node}_{window}" for node in ("gate", "body", "nwell") for window in ("first", "second"))
    means = read_lines(text, "window", names, power_dbm, cell_count)
    step.settling = {"fundamental_db": abs(gains[1] - gains[0])}
    for node in ("gate", "body", "nwell"):
        step.settling[f"{node}_volts"] = max(abs(cell[f"{node}_second"] - cell[f"{node}_first"]) for cell in means)
    return step


def check_settled(step):
    """Refuse a step whose two windows disagree: the bias nodes had not settled."""
    if step.stopped:
        return
    for name, drift in step.settling.items():
        limit = SETTLED_DB if name.endswith("_db") else SETTLED_VOLTS
        if not drift <= limit:
            raise P1dbError(f"the step at {step.power_dbm:g} dBm has not settled: {name} moved {drift:.4g} "
                            f"between the last two windows of {WINDOW_PERIODS} periods (limit {limit})")


def _failure(text):
    for line in text.splitlines():
        if "Timestep too small" in line or "aborted" in line:
            return line.strip()[-200:]
    return "no reason printed"


# Sweep


@dataclass
class Outcome:
    """The sweep's result: the point or a lower bound, and every step it ran."""

    p1db_dbm: float
    kind: str
    safe_dbm: float
    small_signal_gain_db: float
    steps: list


def compression(step, reference):
    """How far a step's gain lies below the small-signal gain, in dB."""
    return reference.gain_db - step.gain_db


def sweep(run_step, coarse=COARSE_DBM, most_steps=MOST_STEPS, resolution=RESOLUTION_DB):
    """Coarse steps up to the first that compresses by COMPRESSION_DB or passes a limit, then halving.

    run_step(power_dbm) returns a settled Step or raises. The outcome is the
    point by linear interpolation of the compression between two steps that
    held every limit, or a lower bound: the highest power at which every limit
    held, where a limit was passed first ("stress"), or the sweep's top where
    neither happened ("range").
    """
    steps = []

    def run(power):
        if len(steps) >= most_steps:
            raise P1dbError(f"the sweep would need more than {most_steps} transient runs")
        step = run_step(power)
        steps.append(step)
        return step

    reference = run(coarse[0])
    if reference.stressed:
        raise P1dbError(f"the small-signal step at {coarse[0]:g} dBm already passes a voltage limit")

    # Coarse
    low, high = reference, None
    for power in coarse[1:]:
        step = run(power)
        if step.stressed or compression(step, reference) >= COMPRESSION_DB:
            high = step
            break
        low = step

    # Halving
    while high is not None and high.power_dbm - low.power_dbm > resolution and len(steps) < most_steps:
        step = run(round((low.power_dbm + high.power_dbm) / 2, 4))
        if step.stressed or compression(step, reference) >= COMPRESSION_DB:
            high = step
        else:
            low = step
    return outcome(steps, reference)


def outcome(steps, reference):
    """The point or bound from every step run, whatever order they ran in."""
    ordered = sorted(steps, key=lambda step: step.power_dbm)
    stressed = [step.power_dbm for step in ordered if step.stressed]
    first_stress = min(stressed) if stressed else math.inf
    safe = [step for step in ordered if not step.stressed and step.power_dbm < first_stress]
    safe_dbm = safe[-1].power_dbm
    for lower, upper in zip(safe, safe[1:]):
        below, above = compression(lower, reference), compression(upper, reference)
        if below < COMPRESSION_DB <= above:
            fraction = (COMPRESSION_DB - below) / (above - below)
            point = lower.power_dbm + fraction * (upper.power_dbm - lower.power_dbm)
            return Outcome(point, "measured", safe_dbm, reference.gain_db, steps)
    kind = "stress" if stressed else "range"
    return Outcome(safe_dbm, kind, safe_dbm, reference.gain_db, steps)


# Command


def report(result):
    """Figures of an outcome, in the form that signoff reads."""
    at_safe = next(step for step in result.steps if step.power_dbm == result.safe_dbm and not step.stressed)
    return {
        "p1db_tx_ant_dbm": result.p1db_dbm,
        "p1db_stress_bound": 1 if result.kind == "stress" else 0,
        "p1db_range_bound": 1 if result.kind == "range" else 0,
        "p1db_safe_dbm": result.safe_dbm,
        "il_tran_tx_ant_db": -result.small_signal_gain_db,
        "peak_vgs_safe_v": at_safe.worst_vgs,
        "peak_vds_safe_v": at_safe.worst_vds,
        "lowest_nwell_safe_v": at_safe.lowest_nwell,
        "steps": len(result.steps),
        "wells_attached": min(step.wells_attached for step in result.steps),
    }


def describe(step, reference):
    """One line of the step table."""
    if step.stopped:
        return (f"{step.power_dbm:7.3f} dBm: stopped where an n-well fell below {NWELL_FLOOR} V,"
                f" peak |Vgs| {step.worst_vgs:.3f} V, peak |Vds| {step.worst_vds:.3f} V up to the stop")
    verdict = "limit passed" if step.stressed else "within limits"
    return (f"{step.power_dbm:7.3f} dBm: gain {step.gain_db:8.4f} dB, compression {compression(step, reference):7.4f} dB,"
            f" peak |Vgs| {step.worst_vgs:.3f} V, peak |Vds| {step.worst_vds:.3f} V,"
            f" lowest n-well {step.lowest_nwell:.3f} V, {verdict}")


def simulate(deck, folder, name):
    """Run one step's deck and return all that ngspice printed."""
    try:
        spice.run(deck, folder, name, timeout=1800)
    except spice.SpiceError as error:
        raise P1dbError(str(error)) from None

    # ngspice writes its stop conditions and failures to stderr, which the .out file keeps
    return (Path(folder) / f"{name}.out").read_text()


def measure(header, netlist, table, form, vdd, folder, point=None):
    """The sweep at one corner, each step in a run folder of its own."""
    switch_cells = cells(point)
    nets = wells.read_table(table, form)
    folder = Path(folder)
    done = []

    def run_step(power):
        name = f"step_{len(done) + 1:02d}"
        text = simulate(step_deck(header, netlist, table, form, switch_cells, power, vdd), folder / name, name)
        step = read_step(text, folder / name, power, len(switch_cells), nets, vdd)
        check_settled(step)
        done.append(step)
        print(describe(step, done[0]), flush=True)
        return step

    return sweep(run_step)


def main(argv=None):
    """python -m ditlay.measure.p1db: one corner, from signoff's environment or the options."""
    parser = signoff_parser("python -m ditlay.measure.p1db")
    parser.add_argument("--form", choices=wells.FORMS, default="hier")
    parser.add_argument("--table", default=f"build/wells/{trcal_switch.NAME}.spice")
    arguments = signoff_arguments(parser, argv)
    print(f"p1db of {trcal_switch.NAME} ({arguments.form} netlist {arguments.netlist})", flush=True)
    try:
        result = measure(arguments.header, arguments.netlist, arguments.table, arguments.form, arguments.vdd,
                         arguments.folder)
    except (P1dbError, wells.WellError) as error:
        print(f"p1db: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"p1db: {result.kind} at {result.p1db_dbm:.3f} dBm after {len(result.steps)} steps", flush=True)
    print_figures(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
