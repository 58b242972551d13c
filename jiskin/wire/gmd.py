import numpy as np


def _corner_term(u, v):
    """Fourth antiderivative G of ln r, with d4G/du2dv2 = ln sqrt(u2 + v2)."""
    u = np.abs(u)
    v = np.abs(v)
    squares = u * u + v * v
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithm = np.where(squares > 0.0, np.log(np.where(squares > 0.0, squares, 1.0)), 0.0)
        across = np.where(u > 0.0, np.arctan(v / np.where(u > 0.0, u, 1.0)), 0.0)
        along = np.where(v > 0.0, np.arctan(u / np.where(v > 0.0, v, 1.0)), 0.0)
    u2 = u * u
    v2 = v * v
    return (
        ((u2 * v2 / 4.0 - u2 * u2 / 24.0 - v2 * v2 / 24.0) * logarithm
         + u2 * u * v * across / 3.0
         + u * v2 * v * along / 3.0) / 2.0
        - 25.0 / 48.0 * u2 * v2
    )


# Beyond this many of the larger rectangle's sides the closed form loses digits to cancellation
# (9e-5 in ln at 1000 sides), so the moment series takes over there. At 8 sides the first term
# it drops is below 1e-9.
FAR = 8.0


def _moments(width, height):
    """Even moments E[z^2], E[z^4], E[z^6] of z = x + iy, uniform over a centred rectangle."""
    x2, x4, x6 = ((width / 2.0) ** k / (k + 1) for k in (2, 4, 6))
    y2, y4, y6 = ((height / 2.0) ** k / (k + 1) for k in (2, 4, 6))
    return (
        x2 - y2,
        x4 - 6.0 * x2 * y2 + y4,
        x6 - 15.0 * x4 * y2 + 15.0 * x2 * y4 - y6,
    )


def _log_gmd_far(first, second):
    """ln GMD from the mean of ln|z| over both rectangles, as a series in their even moments."""
    wa, ha = first[..., 1] - first[..., 0], first[..., 3] - first[..., 2]
    wb, hb = second[..., 1] - second[..., 0], second[..., 3] - second[..., 2]
    centre = ((second[..., 0] + second[..., 1]) - (first[..., 0] + first[..., 1])) / 2.0 + 1j * (
        ((second[..., 2] + second[..., 3]) - (first[..., 2] + first[..., 3])) / 2.0)
    a2, a4, a6 = _moments(wa, ha)
    b2, b4, b6 = _moments(wb, hb)
    m2 = a2 + b2
    m4 = a4 + 6.0 * a2 * b2 + b4
    m6 = a6 + 15.0 * a4 * b2 + 15.0 * a2 * b4 + b6
    inverse = 1.0 / centre**2
    series = m2 * inverse / 2.0 + m4 * inverse**2 / 4.0 + m6 * inverse**3 / 6.0
    return np.log(np.abs(centre)) - series.real


def log_gmd(first, second):
    """Natural log of the geometric mean distance between rectangles.

    Each argument is an array of shape (..., 4) holding x0, x1, y0, y1. The pairs broadcast, and a
    rectangle paired with itself gives its self distance. The unit of the result follows the unit
    of the coordinates.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    first, second = np.broadcast_arrays(first, second)

    size = np.maximum.reduce([first[..., 1] - first[..., 0], first[..., 3] - first[..., 2],
                              second[..., 1] - second[..., 0], second[..., 3] - second[..., 2]])
    dx = (second[..., 0] + second[..., 1] - first[..., 0] - first[..., 1]) / 2.0
    dy = (second[..., 2] + second[..., 3] - first[..., 2] - first[..., 3]) / 2.0
    far = np.hypot(dx, dy) > FAR * size

    result = np.empty(far.shape)
    result[far] = _log_gmd_far(first[far], second[far])
    result[~far] = _log_gmd_closed(first[~far], second[~far])
    return result[()] if result.ndim == 0 else result


def _log_gmd_closed(first, second):
    a0, a1, b0, b1 = first[..., 0], first[..., 1], second[..., 0], second[..., 1]
    c0, c1, d0, d1 = first[..., 2], first[..., 3], second[..., 2], second[..., 3]

    across = ((a1 - b0, 1.0), (a0 - b1, 1.0), (a0 - b0, -1.0), (a1 - b1, -1.0))
    along = ((c1 - d0, 1.0), (c0 - d1, 1.0), (c0 - d0, -1.0), (c1 - d1, -1.0))
    total = 0.0
    for u, su in across:
        for v, sv in along:
            total = total + su * sv * _corner_term(u, v)

    areas = (a1 - a0) * (c1 - c0) * (b1 - b0) * (d1 - d0)
    return total / areas


def log_gmd_matrix(boxes, rows=256):
    """ln GMD between every pair of the rectangles in boxes (N x 4), built in row blocks."""
    boxes = np.asarray(boxes, dtype=float)
    count = len(boxes)
    result = np.empty((count, count))
    for start in range(0, count, rows):
        stop = min(start + rows, count)
        result[start:stop] = log_gmd(boxes[start:stop, None, :], boxes[None, :, :])
    return result
