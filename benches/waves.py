# Waveform measurements

import os

import numpy as np


class WaveformError(ValueError):
    """A waveform or edge list that can't be measured."""


def _check_series(name, values, min_length=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise WaveformError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise WaveformError(f"{name} has {array.size} points, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name} contains NaN or infinite values")
    return array


def _check_edges(name, edges, min_length):
    array = _check_series(name, edges, min_length)
    if np.any(np.diff(array) <= 0):
        raise WaveformError(f"{name} are not strictly increasing")
    return array


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of arrays keyed "time" and by names.

    Both layouts are accepted: a time column before every vector (wr_singlescale
    off) and one time column in front (wr_singlescale on), each with or without
    the wr_vecnames header. Without a header, names must be given in the order
    of the wrdata command. With a header, names may be omitted, and given names
    must match it.
    """
    if not os.path.isfile(path):
        raise FileNotFoundError(f"wrdata file not found: {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: no data")

    # Split off the vecnames header
    header = None
    first = lines[0].split()
    if not all(_is_number(token) for token in first):
        header = [token.lower() for token in first]
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"{path}: header but no data rows")

    # Work out the layout
    if header is not None:
        if header[0] != "time":
            raise WaveformError(f"{path}: header does not start with time: {' '.join(first)}")
        paired = len(header) >= 2 and len(header) % 2 == 0 and all(
            token == "time" for token in header[0::2])
        header_names = header[1::2] if paired else header[1:]
        if "time" in header_names:
            raise WaveformError(f"{path}: header mixes the two wrdata layouts: {' '.join(first)}")
        if names is None:
            names = header_names
        elif [name.lower() for name in names] != header_names:
            raise WaveformError(
                f"{path}: header names {header_names} do not match {list(names)}")
        columns = len(header)
    else:
        if names is None:
            raise WaveformError(f"{path}: no vecnames header, so names must be given")
        single_columns = len(names) + 1
        paired_columns = 2 * len(names)
        columns = len(lines[0].split())
        if columns not in (single_columns, paired_columns):
            raise WaveformError(
                f"{path}: {columns} columns, expected {single_columns} or {paired_columns} "
                f"for {len(names)} vectors")
        paired = columns == paired_columns
    names = list(names)
    if not names:
        raise WaveformError(f"{path}: no vectors named")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector name in {names}")

    # Parse the numbers
    try:
        data = np.loadtxt(lines, dtype=float, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: garbled data: {error}") from None
    if data.shape[1] != columns:
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise WaveformError(f"{path}: NaN or infinite value in data row {row}")

    # Check the time axis
    time = data[:, 0]
    if paired:
        for column in range(2, columns, 2):
            if not np.array_equal(data[:, column], time):
                raise WaveformError(f"{path}: time column {column} differs from the first")
        vectors = data[:, 1::2]
    else:
        vectors = data[:, 1:]
    if time.size < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    backward = np.nonzero(np.diff(time) < 0)[0]
    if backward.size:
        raise WaveformError(
            f"{path}: time goes backward after row {int(backward[0])} (t = {time[backward[0]]:g})")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = vectors[:, index]
    return result


def crossings(t, v, level, edge="rise", hysteresis=None):
    """Times at which v crosses level on the given edge, linearly interpolated.

    An edge counts once the signal has been at or below level - hysteresis and
    then reaches level + hysteresis (mirrored for "fall"). Its time is the last
    crossing of level before that, so ripple on a slow edge counts once. The
    default hysteresis is 10% of the signal's swing.
    """
    t = _check_series("t", t, 2)
    v = _check_series("v", v, 2)
    if t.size != v.size:
        raise WaveformError(f"t has {t.size} points and v has {v.size}")
    if np.any(np.diff(t) < 0):
        raise WaveformError("t goes backward")
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if hysteresis is None:
        hysteresis = 0.1 * (v.max() - v.min())
    if not hysteresis >= 0:
        raise WaveformError(f"hysteresis must be zero or positive, got {hysteresis}")

    # Mirror a falling edge into a rising one
    if edge == "fall":
        v = -v
        level = -level

    # Find the low-to-high transitions of a Schmitt trigger
    state = np.where(v <= level - hysteresis, -1, np.where(v >= level + hysteresis, 1, 0))
    marked = np.nonzero(state)[0]
    if marked.size < 2:
        return np.empty(0)
    held = state[marked]
    arrivals = marked[1:][(held[:-1] == -1) & (held[1:] == 1)]

    # Take the last crossing of level before each arrival
    upward = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    index = upward[np.searchsorted(upward, arrivals) - 1]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def period_error_ps(dco_edges, fdiv_edges, nf_per_count):
    """Worst |error| of the divider output periods against N.f DCO periods, in ps.

    Period k runs from fdiv edge k to k + 1 and should last nf_per_count[k] DCO
    periods, the DCO period being the mean over the DCO edges that span it.
    A scalar nf applies to every period. Returns (worst_ps, errors_ps), where
    a positive error is a period longer than N.f DCO periods.
    """
    dco = _check_edges("DCO edges", dco_edges, 2)
    fdiv = _check_edges("fdiv edges", fdiv_edges, 4)
    periods = fdiv.size - 1

    # Expand the N.f sequence
    nf = np.asarray(nf_per_count, dtype=float)
    if nf.ndim == 0:
        nf = np.full(periods, float(nf))
    nf = _check_series("N.f sequence", nf, 3)
    if periods < nf.size:
        raise WaveformError(f"{periods} fdiv periods, but the N.f sequence has {nf.size} entries")
    if np.any(nf <= 0):
        raise WaveformError("N.f must be positive")
    start = fdiv[:nf.size]
    stop = fdiv[1:nf.size + 1]

    # Measure the DCO period across each fdiv period
    first = np.searchsorted(dco, start, side="right") - 1
    last = np.searchsorted(dco, stop, side="left")
    if first[0] < 0 or last[-1] >= dco.size:
        raise WaveformError("DCO edges do not span every fdiv period")
    dco_period = (dco[last] - dco[first]) / (last - first)

    errors = (stop - start - nf * dco_period) * 1e12
    return float(np.max(np.abs(errors))), errors


def phase_errors_ps(ref_edges, fdiv_edges):
    """Detector phase error of every reference cycle, in ps (positive = fdiv late).

    Each reference edge pairs with the single fdiv edge within half a reference
    period of it. A reference edge with no partner, or with two, raises.
    """
    ref = _check_edges("reference edges", ref_edges, 2)
    fdiv = _check_edges("fdiv edges", fdiv_edges, 1)
    half = 0.5 * float(np.median(np.diff(ref)))

    # Count the fdiv edges inside each pairing window
    low = np.searchsorted(fdiv, ref - half, side="right")
    high = np.searchsorted(fdiv, ref + half, side="left")
    found = high - low
    if np.any(found == 0):
        cycle = int(np.nonzero(found == 0)[0][0])
        raise WaveformError(
            f"reference cycle {cycle} (t = {ref[cycle]:g}) has no fdiv edge within half a period")
    if np.any(found > 1):
        cycle = int(np.nonzero(found > 1)[0][0])
        raise WaveformError(
            f"reference cycle {cycle} (t = {ref[cycle]:g}) has {found[cycle]} fdiv edges within half a period")

    return (fdiv[low] - ref) * 1e12


def lock_error_ps(ref_edges, fdiv_edges, window=16):
    """Worst |phase error| over the last window reference cycles, in ps.

    Returns (worst_ps, first_cycle), first_cycle being the index of the first
    reference cycle in the window.
    """
    if int(window) != window or window < 1:
        raise WaveformError(f"window must be a positive whole number, got {window}")
    errors = phase_errors_ps(ref_edges, fdiv_edges)
    if errors.size < window:
        raise WaveformError(f"{errors.size} reference cycles, fewer than the window of {window}")
    first = errors.size - int(window)
    return float(np.max(np.abs(errors[first:]))), first


def settle_cycle(errors, limit_ps, window=16):
    """First cycle from which every later window has worst |error| <= limit_ps.

    Returns None when no full window at the end of the record stays within the limit.
    """
    errors = _check_series("errors", errors, 1)
    if int(window) != window or window < 1:
        raise WaveformError(f"window must be a positive whole number, got {window}")
    if not limit_ps >= 0:
        raise WaveformError(f"limit must be zero or positive, got {limit_ps}")

    # Start after the last cycle over the limit
    over = np.nonzero(np.abs(errors) > limit_ps)[0]
    first = int(over[-1]) + 1 if over.size else 0
    if errors.size - first < window:
        return None
    return first


def power_mw(t, v_supply, i_supply, t_start, t_stop, convention="source"):
    """Mean supply power between t_start and t_stop, in mW, positive when drawn.

    The "source" convention takes i_supply as ngspice gives the current of a
    voltage source (into its positive node through the source, so negative
    while it delivers power). The "load" convention takes i_supply as the
    current that flows out of the supply into the circuit. v_supply may be a
    constant.
    """
    t = _check_series("t", t, 2)
    i_supply = _check_series("i_supply", i_supply, 2)
    if np.ndim(v_supply) == 0:
        v_supply = np.full(t.size, float(v_supply))
    v_supply = _check_series("v_supply", v_supply, 2)
    if not t.size == v_supply.size == i_supply.size:
        raise WaveformError(
            f"t, v_supply and i_supply have {t.size}, {v_supply.size} and {i_supply.size} points")
    if np.any(np.diff(t) < 0):
        raise WaveformError("t goes backward")
    if convention == "source":
        sign = -1.0
    elif convention == "load":
        sign = 1.0
    else:
        raise WaveformError(f"convention must be 'source' or 'load', got {convention!r}")
    if not t_start < t_stop:
        raise WaveformError(f"window start {t_start:g} is not before its stop {t_stop:g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise WaveformError(
            f"window {t_start:g} to {t_stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")

    # Integrate over the window, interpolating at its ends
    power = sign * v_supply * i_supply
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(
        ([np.interp(t_start, t, power)], power[inside], [np.interp(t_stop, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t_stop - t_start) * 1e3)
