"""Fractional accumulator"""

FRACTION_BITS = 16
TARGET_BITS = 5
TARGET_SHIFT = FRACTION_BITS - TARGET_BITS
MASK = (1 << FRACTION_BITS) - 1


def step(acc, nf_int, nf_frac):
    """Return (entry, new accumulator) for one fdiv rising edge."""
    if not 12 <= nf_int <= 16:
        raise ValueError(f"nf_int {nf_int} outside 12..16")
    if not 0 <= nf_frac <= MASK:
        raise ValueError(f"nf_frac {nf_frac} outside 16 bits")
    if not 0 <= acc <= MASK:
        raise ValueError(f"accumulator {acc} outside 16 bits")

    # Add with the carry kept so that delta sees it
    total = acc + nf_frac
    new_acc = total & MASK
    delta = (total >> TARGET_SHIFT) - (acc >> TARGET_SHIFT)
    entry = {
        "target": new_acc >> TARGET_SHIFT,
        "n": nf_int - 12,
        "plus1": int(delta != 0),
        "delta": delta,
        "acc": new_acc,
    }
    return entry, new_acc


def sequence(nf_int, nf_frac, cycles, start=0):
    """Outputs for each count, one entry per fdiv rising edge."""
    entries = []
    acc = start
    for _ in range(cycles):
        entry, acc = step(acc, nf_int, nf_frac)
        entries.append(entry)
    return entries


def period(entry):
    """Count length in DCO periods."""
    return 12 + entry["n"] + entry["delta"] / 32


def interp_move(entry):
    """Codes the interpolator moves back in that count."""
    return (32 - entry["delta"]) % 32


def word(ratio):
    """Split N.f into (nf_int, nf_frac), rounding the fraction to 16 bits."""
    scaled = round(ratio * (1 << FRACTION_BITS))
    nf_int, nf_frac = scaled >> FRACTION_BITS, scaled & MASK
    if not 12 <= nf_int <= 16 or (nf_int == 16 and nf_frac):
        raise ValueError(f"N.f {ratio} outside 12.0 to 16.0")
    return nf_int, nf_frac
