import math
import os
import sys

import numpy

FORCED_Q = "curve_qb"  # Q forced, QB read
FORCED_QB = "curve_q"  # QB forced, Q read


def read_curve(path):
    """Return (forced, response) from a two-vector wrdata file."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if table.shape[1] != 4 or table.shape[0] < 10:
        raise ValueError(f"{path}: expected at least 10 rows of 4 columns, got {table.shape}")
    forced, response = table[:, 1], table[:, 3]
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    if not numpy.all(numpy.diff(forced) > 0):
        raise ValueError(f"{path}: forced voltage does not rise monotonically")
    return forced, response


def lobes(q_forced, qb_forced):
    """Largest inscribed squares (V) of the upper-left and lower-right lobes.

    q_forced is (Q, QB) with Q swept; qb_forced is (QB, Q) with QB swept. Both are
    placed in the plane x = Q, y = QB and turned by 45 degrees, so that u runs across
    the diagonal and w along it. A square with its diagonal on a line of constant u
    has a side of the curves' w distance over sqrt(2).
    """
    x_a, y_a = q_forced
    y_b, x_b = qb_forced
    u_a, w_a = (x_a - y_a) / math.sqrt(2), (x_a + y_a) / math.sqrt(2)
    u_b, w_b = (x_b - y_b) / math.sqrt(2), (x_b + y_b) / math.sqrt(2)

    # Sort by u, because a curve with a flat part is only monotonic in u
    order_a, order_b = numpy.argsort(u_a, kind="stable"), numpy.argsort(u_b, kind="stable")
    u_a, w_a = u_a[order_a], w_a[order_a]
    u_b, w_b = u_b[order_b], w_b[order_b]

    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not high > low:
        raise ValueError("the two curves share no range across the diagonal")
    u = numpy.linspace(low, high, 4001)
    gap = numpy.interp(u, u_a, w_a) - numpy.interp(u, u_b, w_b)

    # The metastable point is where the gap falls through zero; the stable points are
    # rising crossings, and beyond them lie slivers that are no part of either lobe.
    sign = numpy.sign(gap)
    falling = numpy.nonzero((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    if falling.size == 0:
        return 0.0, 0.0
    middle = falling[numpy.argmin(numpy.abs(u[falling] - (low + high) / 2))]
    rising = numpy.nonzero((sign[:-1] <= 0) & (sign[1:] > 0))[0]
    start = rising[rising < middle].max() + 1 if numpy.any(rising < middle) else 0
    stop = rising[rising > middle].min() + 1 if numpy.any(rising > middle) else u.size
    left = max(gap[start:middle + 1].max(), 0.0)
    right = max(-gap[middle + 1:stop].min(), 0.0)
    return left / math.sqrt(2), right / math.sqrt(2)


def read_snm(folder):
    q_forced = read_curve(os.path.join(folder, FORCED_Q))
    qb_forced = read_curve(os.path.join(folder, FORCED_QB))
    return min(lobes(q_forced, qb_forced))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        margin = read_snm(folder)
    except ValueError as error:
        sys.exit(str(error))
    print(f"read_snm_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    main()
