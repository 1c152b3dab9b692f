"""Whole-circuit bench: the tester's tones at typical, near-edge tones from the corner's own step gains elsewhere."""

import os
import re
import sys

sys.path.insert(0, os.getcwd())
from benches import near_edge, whole_post  # noqa: E402
from model.model_bench import BenchError  # noqa: E402

# The step gains are fixed at typical, where every step must pass with the
# tester's tones. Away from typical those tones land wherever the corner puts
# them (every step 2.4 dB or more under the lower edge at ss_hot), so the same
# run places each step 1.5 dB from a window edge instead, and the word is
# tested where it can go wrong.
TYPICAL = "tt"
REPLICA = re.compile(r"^(replica_vocm_(?:offset|error)_mv) = (\S+)$", re.MULTILINE)


def replica_lines(folder):
    """Replica figures that the whole deck echoes into its log."""
    path = os.path.join(folder, "near_edge_whole.log")
    with open(path) as handle:
        found = REPLICA.findall(handle.read())
    if len(found) != 2:
        raise BenchError(f"{path} holds {len(found)} replica figures, 2 expected")
    return found


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    if corner == TYPICAL:
        table = near_edge.whole_run(root, folder, None)
        try:
            lines = whole_post.figures(whole_post.measure_steps(table, supply))
        except ValueError as error:
            raise BenchError(f"whole.dat: {error}") from error
        lines += [("time_step_stops", f"{near_edge.whole_time_step_stops(folder)}"), ("near_edge_tones", "0")]
    else:
        lines, steps = near_edge.figures(root, folder, supply)
        counts = dict(whole_post.figures(steps))
        lines += [("steps_passed", counts["steps_passed"]), ("misjudged_steps", counts["misjudged_steps"]),
                  ("near_edge_tones", "1")]
    lines += replica_lines(folder)
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"whole_bench: {error}", file=sys.stderr)
        sys.exit(1)
