"""Noise at the slice"""

import os

import numpy as np

from model import link

PROBE_HZ = 1e9


class NoiseError(Exception):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise NoiseError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    if len(names) != columns:
        raise NoiseError(f"{path} has {len(names)} columns where {columns} were written")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path} is garbled: a value is not a number")
    if data.ndim != 2 or data.shape[1] != columns:
        raise NoiseError(f"{path} is garbled: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds non-finite values")
    return names, data


def complex_column(names, data, name):
    try:
        return data[:, names.index(f"vr({name})")] + 1j * data[:, names.index(f"vi({name})")]
    except ValueError:
        raise NoiseError(f"vector {name} is not in the gain table")


def analyse(folder, window_s, temperature_c):
    """Noise figures of one noise-bench run: node capacitance, current gain, rms volts at the slice."""
    names, gain = read_table(os.path.join(folder, "gain.txt"), 15)
    frequency = gain[:, 0]

    # node capacitance from the 1 A probe on slice 2
    probe = complex_column(names, gain, "s2p")
    at = int(np.argmin(np.abs(frequency - PROBE_HZ)))
    capacitance = float(np.imag(1 / probe[at]) / (2 * np.pi * frequency[at]))
    if not 20e-15 < capacitance < 2e-12:
        raise NoiseError(f"slice node capacitance {capacitance * 1e15:.1f} fF is not plausible")

    # photocurrent to differential output current, per ampere
    figures = dict(capacitance_f=capacitance, window_s=window_s)
    for k in (0, 1):
        output = complex_column(names, gain, f"out{k}") - complex_column(names, gain, f"out{k}neg")
        current_gain = float(abs(output[0]) / (link.RESPONSIVITY * 1e-3))
        if current_gain <= 0:
            raise NoiseError(f"gm stage {k} shows no gain")
        columns, spectrum = read_table(os.path.join(folder, f"noise_slice{k}.txt"), 2)
        if not np.allclose(spectrum[:, 0], frequency[:len(spectrum)], rtol=1e-6) or len(spectrum) != len(frequency):
            raise NoiseError(f"noise_slice{k}.txt and gain.txt use different frequencies")
        figures[f"current_gain_{k}"] = current_gain
        figures[f"front_v_{k}"] = link.window_noise(spectrum[:, 0], spectrum[:, 1], window_s, capacitance)
        figures[f"front_density_{k}"] = float(spectrum[0, 1] / current_gain)

    # latch input noise: output noise over the low-frequency gain
    columns, latch = read_table(os.path.join(folder, "noise_latch.txt"), 2)
    latch_gain = float(abs(complex_column(names, gain, "lsp")[0] - complex_column(names, gain, "lsn")[0]))
    if latch_gain <= 0:
        raise NoiseError("the spare latch shows no gain")
    figures["latch_v"] = float(np.sqrt(np.trapezoid(latch[:, 1] ** 2, latch[:, 0])) / latch_gain)
    figures["reset_v"] = link.reset_noise(capacitance, temperature_c)
    for k in (0, 1):
        figures[f"total_v_{k}"] = float(np.sqrt(figures[f"front_v_{k}"] ** 2 + figures["latch_v"] ** 2
                                                + figures["reset_v"] ** 2))
    figures["total_v"] = max(figures["total_v_0"], figures["total_v_1"])
    return figures
