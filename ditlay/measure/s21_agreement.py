"""S21 from .sp against .ac and the small-signal transient"""

import sys
from pathlib import Path

from .values import VALUES, ValuesError, read_values

# Rows of the sp bench and their counterparts: the ac_check bench's, and the
# p1db bench's small-signal step
PAIRS = (("il_ant_rx", "il_ac_ant_rx"), ("il_tx_ant", "il_ac_tx_ant"), ("il_tx_ant", "il_tran_tx_ant"))

# Greatest difference between the two, in dB
AGREE_DB = 0.05


class AgreementError(ValuesError):
    """Rows that the check cannot compare."""


def compare(rows):
    """Lines of the comparison and the greatest difference in dB, at every corner of every pair."""
    lines, worst = [], 0.0
    for sp_row, other_row in PAIRS:
        for name in (sp_row, other_row):
            if name not in rows:
                raise AgreementError(f"no row {name} in the values")
        corners = sorted(rows[sp_row])
        if sorted(rows[other_row]) != corners:
            raise AgreementError(f"{sp_row} holds corners {corners}, {other_row} holds {sorted(rows[other_row])}")
        if not corners:
            raise AgreementError(f"{sp_row} holds no corner")
        for corner in corners:
            difference = abs(rows[sp_row][corner] - rows[other_row][corner])
            worst = max(worst, difference)
            verdict = "agrees" if difference <= AGREE_DB else "DISAGREES"
            lines.append(f"{sp_row} at {corner}: sp {rows[sp_row][corner]:.4f} dB, {other_row} {rows[other_row][corner]:.4f} dB, "
                         f"{difference:.4f} dB apart: {verdict}")
    return lines, worst


def main(argv=None):
    """python -m ditlay.measure.s21_agreement [VALUES]: exits 1 unless every corner agrees."""
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else VALUES
    try:
        lines, worst = compare(read_values(path))
    except ValuesError as error:
        print(f"s21 agreement: FAIL: {error}")
        return 1
    print("\n".join(lines))
    if worst > AGREE_DB:
        print(f"s21 agreement: FAIL: {worst:.4f} dB apart, over {AGREE_DB} dB")
        return 1
    print(f"s21 agreement: PASS: at most {worst:.4f} dB apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
