"""Model inputs typed from block benches"""

import math

import numpy as np

from model.jitter import NoiseSource

INTERP_CODES = 32


def _lines(path):
    """Header and (line number, fields) of every line that is neither blank nor a comment."""
    header, rows = None, []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            stripped = line.strip()
            if not stripped:
                continue
            if stripped.startswith("#"):
                header = header or stripped.lstrip("#").strip()
                continue
            rows.append((number, stripped.split()))
    if not header:
        raise ValueError(f"{path}: no header line naming the run")
    return header, rows


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{number}: {text!r} is not finite")
    return value


def read_inl(path):
    """Header and the interpolator's INL (s) at its 32 codes, from lines `inl_ps code value`."""
    header, rows = _lines(path)
    inl = {}
    for number, fields in rows:
        if fields[0] != "inl_ps" or len(fields) != 3:
            raise ValueError(f"{path}:{number}: garbled line {' '.join(fields)!r}")
        try:
            code = int(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: code {fields[1]!r} is not an integer") from None
        if code not in range(INTERP_CODES) or code in inl:
            raise ValueError(f"{path}:{number}: code {code} repeated or outside 0..31")
        inl[code] = _number(fields[2], path, number) * 1e-12
    if len(inl) != INTERP_CODES:
        raise ValueError(f"{path}: no INL at codes {sorted(set(range(INTERP_CODES)) - set(inl))}")
    return header, np.array([inl[code] for code in range(INTERP_CODES)])


def read_noise(path):
    """Header and the DCO's noise sources.

    Each source starts with `source NAME COUNT Q_MAX_C`, then gives `isf N REAL IMAG` for each Fourier coefficient
    (n = 0, 1, ... with none missing) and `bias PHASE_RAD WHITE_A2_HZ FLICKER_A2` for each bias point of .noise.
    """
    header, rows = _lines(path)
    sources, current = [], None

    def close():
        if current is None:
            return
        name, number, count, q_max, isf, bias = current
        if not isf or sorted(isf) != list(range(len(isf))):
            raise ValueError(f"{path}:{number}: source {name} lacks ISF coefficients {sorted(isf)}")
        if not bias:
            raise ValueError(f"{path}:{number}: source {name} has no bias point")
        coefficients = [isf[n] for n in range(len(isf))]
        phases, white, flicker = zip(*bias)
        try:
            sources.append((name, NoiseSource(coefficients, q_max, phases, white, flicker, count)))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: source {name}: {error}") from None

    for number, fields in rows:
        key = fields[0]
        if key == "source" and len(fields) == 4:
            close()
            try:
                count = int(fields[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: count {fields[2]!r} is not an integer") from None
            current = (fields[1], number, count, _number(fields[3], path, number), {}, [])
        elif key == "isf" and len(fields) == 4 and current is not None:
            try:
                order = int(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: harmonic {fields[1]!r} is not an integer") from None
            if order < 0 or order in current[4]:
                raise ValueError(f"{path}:{number}: harmonic {order} repeated or negative")
            current[4][order] = complex(_number(fields[2], path, number), _number(fields[3], path, number))
        elif key == "bias" and len(fields) == 4 and current is not None:
            current[5].append(tuple(_number(field, path, number) for field in fields[1:]))
        else:
            raise ValueError(f"{path}:{number}: garbled line {' '.join(fields)!r}")
    close()
    if not sources:
        raise ValueError(f"{path}: no noise source")
    names = [name for name, _ in sources]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a source name is repeated")
    return header, dict(sources)
