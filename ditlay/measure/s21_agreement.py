"""S21 from .sp against .ac

Reads the values that `signoff run signoff/trcal_switch.toml` left in
build/signoff/trcal_switch/spec/values.csv and compares, at every corner, the
sp bench's insertion loss with the ac_check bench's, which takes it from node
voltages as 2 V(load) / V(source). They must agree within AGREE_DB. A missing
file, row or corner, or a garbled value, fails the check.
"""

import sys
from pathlib import Path

from .values import VALUES, ValuesError, read_values

# Rows of the sp bench and their counterparts of the ac_check bench
PAIRS = (("il_ant_rx", "il_ac_ant_rx"), ("il_tx_ant", "il_ac_tx_ant"))

# Greatest difference between the two, in dB
AGREE_DB = 0.05


class AgreementError(ValuesError):
    """Rows that the check cannot compare."""


def compare(rows):
    """Lines of the comparison and the greatest difference in dB, at every corner of every pair."""
    lines, worst = [], 0.0
    for sp_row, ac_row in PAIRS:
        for name in (sp_row, ac_row):
            if name not in rows:
                raise AgreementError(f"no row {name} in the values")
        corners = sorted(rows[sp_row])
        if sorted(rows[ac_row]) != corners:
            raise AgreementError(f"{sp_row} holds corners {corners}, {ac_row} holds {sorted(rows[ac_row])}")
        if not corners:
            raise AgreementError(f"{sp_row} holds no corner")
        for corner in corners:
            difference = abs(rows[sp_row][corner] - rows[ac_row][corner])
            worst = max(worst, difference)
            verdict = "agrees" if difference <= AGREE_DB else "DISAGREES"
            lines.append(f"{sp_row} at {corner}: sp {rows[sp_row][corner]:.4f} dB, ac {rows[ac_row][corner]:.4f} dB, "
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
