"""Common-mode error of the filter's nodes after a supply ramp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NODES = ("cm1a", "cm2a", "cm1b", "cm2b")


def node_error_mv(values):
    """Largest distance of a node common mode from vcm, in mV, with the node that sets it."""
    errors = {node: abs(values[node] - values["vcm_end"]) for node in NODES}
    worst = max(errors, key=errors.get)
    return errors[worst] * 1e3, worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading node common modes in {folder}", file=sys.stderr)
    values = measure.read_values(folder / "nodes.txt", ("vcm_end",) + NODES)
    error, worst = node_error_mv(values)
    print(f"node_check: worst node {worst}", file=sys.stderr)
    print(f"node_cm_err_mv = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"node_check: {error}")
