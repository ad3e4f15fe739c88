"""Band plan figures"""

import math


class BandError(ValueError):
    pass


def _check(curves):
    if len(curves) < 2:
        raise BandError("a band plan needs at least two bands")
    for code, points in enumerate(curves):
        if len(points) < 2:
            raise BandError(f"band {code} has fewer than two tuning points")
        for vctrl, frequency in points:
            if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
                raise BandError(f"band {code} has no frequency at {vctrl} V")


def band_edges(points):
    """Lowest and highest frequency of one band, from (VCTRL, f) points."""
    frequencies = [frequency for _, frequency in points]
    return min(frequencies), max(frequencies)


def plan(curves):
    """Lowest and highest frequency reached and the least overlap of neighbours, in percent.

    curves[code] lists (VCTRL, f) points of that band. Both edges of a band must lie above those of the band
    below it, because a plan that falls with the code would read its gaps as overlaps. The overlap of bands
    k and k + 1 is the top of band k less the bottom of band k + 1, as a share of the bottom of band k + 1.
    """
    _check(curves)
    edges = [band_edges(points) for points in curves]

    # Check that both edges rise with the code
    for code in range(len(edges) - 1):
        (low, high), (next_low, next_high) = edges[code], edges[code + 1]
        if next_low <= low or next_high <= high:
            raise BandError(f"band {code + 1} ({next_low / 1e6:.1f} to {next_high / 1e6:.1f} MHz) does not lie above "
                            f"band {code} ({low / 1e6:.1f} to {high / 1e6:.1f} MHz)")

    # Walk the neighbours
    overlaps = []
    for code in range(len(edges) - 1):
        _, top = edges[code]
        bottom, _ = edges[code + 1]
        overlaps.append(100 * (top - bottom) / bottom)
    return min(low for low, _ in edges), max(high for _, high in edges), min(overlaps), overlaps


def gain(points):
    """Tuning slope (Hz/V) across the measured points, from the lowest to the highest VCTRL."""
    ordered = sorted(points)
    (v_low, f_low), (v_high, f_high) = ordered[0], ordered[-1]
    if v_high <= v_low:
        raise BandError("the tuning points share one VCTRL")
    return (f_high - f_low) / (v_high - v_low)
