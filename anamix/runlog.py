# ============================================================================
# runlog.py: figures of a command bench's run log
# ============================================================================
import math
import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(log):
    """Every 'name = number' line of a command.log; any other line is an error."""
    log = Path(log)
    if not log.is_file():
        raise FileNotFoundError(f"no run log {log}")

    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"{log}:{number}: not a figure: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{log}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or name in figures:
            raise ValueError(f"{log}:{number}: {name} is repeated or not finite")
        figures[name] = value
    return figures
