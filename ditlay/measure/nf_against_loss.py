"""NF against loss

A correct switch reads NF equal to its available-gain loss only where the
noise bench refers NF to a source at the corner's own temperature. Referred to
290 K, it reads above it at the hot corners and below it at the cold ones.
"""

import math
import sys
from pathlib import Path

from .values import VALUES, ValuesError, read_values

# Paths: name, noise figure row, loss row, return loss row at the output
PATHS = (
    ("Ant to Rx", "nf_ant_rx", "il_ant_rx", "rl_rx_rxmode"),
    ("Tx to Ant", "nf_tx_ant", "il_tx_ant", "rl_ant_txmode"),
    ("Cal to Rx", "nf_cal_rx", "loss_cal_rx", "rl_rx_calmode"),
)

# Greatest |NF - IL| in dB, the specification's acceptance
WINDOW_DB = 0.3

# Greatest |NF - available-gain loss| in dB, the plan's design review (R4)
AVAILABLE_DB = 0.05


class NoiseFigureError(ValuesError):
    """Rows that the check cannot compare."""


def mismatch_db(return_loss_db):
    """10 log10(1 - |S22|^2) in dB of an output whose return loss is return_loss_db."""
    if not math.isfinite(return_loss_db):
        raise NoiseFigureError(f"return loss {return_loss_db} dB is no figure")

    # A return loss of 0 dB or less means |S22| >= 1, which no passive output has
    if return_loss_db <= 0:
        raise NoiseFigureError(f"return loss {return_loss_db} dB gives |S22| of 1 or more, "
                               "which no passive output has")
    reflection = 10 ** (-return_loss_db / 20)
    return 10 * math.log10(1 - reflection ** 2)


def comparison(path, corner, noise_figure, loss, return_loss):
    """One corner of one path: its figures, both differences and whether each is within its limit."""
    for name, value in (("NF", noise_figure), ("IL", loss)):
        if not math.isfinite(value):
            raise NoiseFigureError(f"{path} at {corner}: {name} {value} dB is no figure")
    try:
        mismatch = mismatch_db(return_loss)
    except NoiseFigureError as error:
        raise NoiseFigureError(f"{path} at {corner}: {error}") from None
    available = loss + mismatch
    return {
        "path": path,
        "corner": corner,
        "nf": noise_figure,
        "il": loss,
        "mismatch": mismatch,
        "available": available,
        "nf_minus_il": noise_figure - loss,
        "nf_minus_available": noise_figure - available,
        "within_window": abs(noise_figure - loss) <= WINDOW_DB,
        "within_available": abs(noise_figure - available) <= AVAILABLE_DB,
    }


def compare(rows):
    """The comparison at every corner of every path, from {row: {corner: value}}."""
    results = []
    for path, noise_row, loss_row, return_row in PATHS:

        # Same corners on the three rows
        for name in (noise_row, loss_row, return_row):
            if name not in rows:
                raise NoiseFigureError(f"no row {name} in the values")
        corners = sorted(rows[noise_row])
        if not corners:
            raise NoiseFigureError(f"{noise_row} holds no corner")
        for name in (loss_row, return_row):
            if sorted(rows[name]) != corners:
                raise NoiseFigureError(f"{noise_row} holds corners {corners}, {name} holds {sorted(rows[name])}")

        # Each corner
        for corner in corners:
            results.append(comparison(path, corner, rows[noise_row][corner], rows[loss_row][corner],
                                      rows[return_row][corner]))
    return results


def line(result):
    """One printed line of a comparison."""
    failed = []
    if not result["within_window"]:
        failed.append(f"NF - IL OVER {WINDOW_DB} dB")
    if not result["within_available"]:
        failed.append(f"NF - available-gain loss OVER {AVAILABLE_DB} dB")
    verdict = " and ".join(failed) if failed else "holds"
    return (f"{result['path']} at {result['corner']}: NF {result['nf']:.4f} dB, IL {result['il']:.4f} dB, "
            f"mismatch {result['mismatch']:+.4f} dB, available-gain loss {result['available']:.4f} dB, "
            f"NF - IL {result['nf_minus_il']:+.4f} dB, NF - available-gain loss "
            f"{result['nf_minus_available']:+.4f} dB: {verdict}")


def worst(results, key):
    """The comparison whose difference under key is greatest in size."""
    return max(results, key=lambda result: abs(result[key]))


def main(argv=None):
    """python -m ditlay.measure.nf_against_loss [VALUES]: exits 1 unless every corner of every path holds."""
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else VALUES
    try:
        results = compare(read_values(path))
    except ValuesError as error:
        print(f"nf against loss: FAIL: {error}")
        return 1
    for result in results:
        print(line(result))

    # Worst of each difference
    worst_window = worst(results, "nf_minus_il")
    worst_available = worst(results, "nf_minus_available")
    window_text = (f"NF - IL {worst_window['nf_minus_il']:+.4f} dB on "
                   f"{worst_window['path']} at {worst_window['corner']}")
    available_text = (f"NF - available-gain loss {worst_available['nf_minus_available']:+.4f} dB on "
                      f"{worst_available['path']} at {worst_available['corner']}")
    print(f"worst {window_text}, limit {WINDOW_DB} dB")
    print(f"worst {available_text}, limit {AVAILABLE_DB} dB")

    # Verdict
    failed = []
    if not all(result["within_window"] for result in results):
        failed.append(f"{window_text}, over {WINDOW_DB} dB")
    if not all(result["within_available"] for result in results):
        failed.append(f"{available_text}, over {AVAILABLE_DB} dB")
    if failed:
        print(f"nf against loss: FAIL: {' and '.join(failed)}")
        return 1
    print(f"nf against loss: PASS: NF within {WINDOW_DB} dB of IL and {AVAILABLE_DB} dB of the "
          f"available-gain loss at {len(results)} corners of {len(PATHS)} paths")
    return 0


if __name__ == "__main__":
    sys.exit(main())
