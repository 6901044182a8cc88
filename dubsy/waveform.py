"""Coherent readings of uniformly sampled transient records."""

import numpy as np

from . import spice

# spread allowed in the time step, and off-grid cycles allowed in a coherent window
STEP_TOLERANCE = 1e-3
CYCLE_TOLERANCE = 1e-4
POINTS_MIN = 16


class WaveformError(ValueError):
    pass


class Record:
    """A window of samples, the last one closing the window, as ngspice's linearize writes them.

    The window is the record's span, t_last - t_first, and every reading uses the samples
    before the last one, so a record of N + 1 points holds N points of one period of the window.
    """

    def __init__(self, time, columns):
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or time.size < POINTS_MIN + 1:
            raise WaveformError(f"record holds {time.size} samples, at least {POINTS_MIN + 1} are needed")
        if not np.all(np.isfinite(time)):
            raise WaveformError("record time holds a value that is not finite")
        steps = np.diff(time)
        step = (time[-1] - time[0]) / (time.size - 1)
        if not step > 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
            raise WaveformError("record time is not uniformly sampled; linearize the vectors before writing")
        self.time = time
        self.step = step
        self.span = time[-1] - time[0]
        self.columns = {}
        for name, values in columns.items():
            values = np.asarray(values, dtype=float)
            if values.shape != time.shape:
                raise WaveformError(f"record column {name} has {values.size} samples against {time.size} times")
            if not np.all(np.isfinite(values)):
                raise WaveformError(f"record column {name} holds a value that is not finite")
            self.columns[name] = values

    def column(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"record has no column {name} (it has {', '.join(self.columns)})") from None

    def cycles(self, frequency):
        """Whole periods of the frequency in the window; a window that holds no whole number fails."""
        if not frequency > 0:
            raise WaveformError(f"frequency must be positive, got {frequency:g}")
        cycles = frequency * self.span
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE or round(cycles) < 1:
            raise WaveformError(
                f"the {self.span * 1e9:g} ns window holds {cycles:.4f} periods of {frequency / 1e6:g} MHz,"
                " not a whole number"
            )
        return round(cycles)

    def phasor(self, name, frequency):
        """Complex amplitude of one tone, the bin of a coherent DFT of the window."""
        self.cycles(frequency)
        time = self.time[:-1]
        values = self.column(name)[:-1]
        return complex(2 * np.mean(values * np.exp(-2j * np.pi * frequency * time)))

    def amplitude(self, name, frequency):
        return abs(self.phasor(name, frequency))

    def mean(self, name, frequency):
        """Mean over the window, which must hold whole periods of the frequency that moves the signal."""
        self.cycles(frequency)
        return float(np.mean(self.column(name)[:-1]))


def read_record(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames, time first, with the named columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: the first line must name the columns, starting with time")
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    try:
        rows = spice.read_wrdata(path, len(header))
    except spice.SpiceError as error:
        raise WaveformError(str(error)) from None
    if not rows:
        raise WaveformError(f"{path} holds no samples")
    data = np.array(rows)
    columns = {name: data[:, header.index(name)] for name in names}
    return Record(data[:, 0], columns)

