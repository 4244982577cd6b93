import math
import os
from pathlib import Path


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = names
        self._columns = dict(zip(names, columns))

    @property
    def time(self):
        return self._columns[self.names[0]]

    def __contains__(self, name):
        return name.lower() in self._columns

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise WaveformError(
                f"{self.path}: no column {name}; columns are {' '.join(self.names)}"
            ) from None


def read(path, required=(), scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path}: empty waveform file")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != scale:
        raise WaveformError(f"{path}: first line must name the columns, starting with {scale} (wr_vecnames)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in {' '.join(names)}")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise WaveformError(
                f"{path}: {scale} runs backwards at line {index + 2} (one analysis a file, wr_singlescale)"
            )

    waveform = Waveform(path, names, columns)
    for name in required:
        waveform[name]
    return waveform


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set (the run folder of the bench)")
    return Path(folder)
