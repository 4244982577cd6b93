import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class FigureError(Exception):
    pass


def figures(folder):
    """Every 'name = number' line that a run and its post script printed."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
    if not logs:
        raise FigureError(f"{folder}: no run.log, post.log or command.log")
    values = {}
    for path in logs:
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def printed(values, name, folder):
    if name not in values:
        raise FigureError(f"{folder}: the run printed no {name}")
    return values[name]
