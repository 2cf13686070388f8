import numpy as np


def transition_points(delta, codes):
    """Delta at which each bit of a thermometer code steps from 0 to 1.

    delta holds one stop-minus-start interval a sample and codes one row of
    bits a sample (bit 0 first). The point is the midpoint between the last
    sample reading 0 and the first reading 1.
    """
    delta = np.asarray(delta, dtype=float)
    codes = np.asarray(codes)
    if delta.ndim != 1 or codes.ndim != 2 or codes.shape[0] != delta.size:
        raise ValueError("need one code row for each delta")
    if delta.size < 2 or codes.shape[1] < 2:
        raise ValueError("need at least two samples of at least two bits")
    if not np.all(np.isfinite(delta)):
        raise ValueError("delta that is not finite")
    if not np.all((codes == 0) | (codes == 1)):
        raise ValueError("code bits must be 0 or 1")

    order = np.argsort(delta, kind="stable")
    delta, codes = delta[order], codes[order].astype(int)
    if np.any(np.diff(delta) <= 0):
        raise ValueError("two samples share one delta")

    points = []
    for bit in range(codes.shape[1]):
        column = codes[:, bit]
        changes = np.nonzero(np.diff(column))[0]
        if column[0] != 0 or column[-1] != 1 or changes.size != 1:
            raise ValueError(f"bit {bit} is not one 0 to 1 step across the sweep")
        index = changes[0]
        points.append(0.5 * (delta[index] + delta[index + 1]))

    points = np.array(points)
    # a swapped line pair or a sign error makes the points fall with the bit index
    if np.any(np.diff(points) <= 0):
        raise ValueError("transition points do not rise with the bit index")
    return points


def linearity(points):
    """Mean step, DNL and INL (in steps, end-point fit) and offset of a line.

    Bit i switches at i * step + offset.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 1 or points.size < 3:
        raise ValueError("need at least three transition points")
    if not np.all(np.isfinite(points)) or np.any(np.diff(points) <= 0):
        raise ValueError("transition points must be finite and rising")

    step = (points[-1] - points[0]) / (points.size - 1)
    dnl = np.diff(points) / step - 1.0
    inl = (points - points[0]) / step - np.arange(points.size)
    offset = points[0]
    return step, dnl, inl, offset


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values))])
