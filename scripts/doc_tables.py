"""reStructuredText tables and specification bars for the generated documents."""

import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ["signoff/vga.toml", "signoff/vga.limits.toml"]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def spec_limit(name, key):
    """A bar of a row, as the signoff configuration and its locked limits give it; KeyError if none."""
    for config in CONFIGS:
        with open(os.path.join(ROOT, config), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("name") == name and key in row:
                    return float(row[key])
    raise KeyError(f"no {key} for the row {name} in {', '.join(CONFIGS)}")
