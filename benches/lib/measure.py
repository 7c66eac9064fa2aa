import numpy as np


class MeasureError(ValueError):
    pass


def restoration(x, y, swing):
    """Operating swing over the input span between the outputs -0.8 and +0.8 of the swing.

    x is the differential input and y the differential output of a DC sweep, rising with x. Also returns the
    figure of a bench that measures only from +0.1 to +0.9 of the swing, for comparison.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.shape != y.shape or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("the transfer curve is empty, uneven or holds a value that is not a number")
    if not (np.all(np.diff(x) > 0) and np.all(np.diff(y) > -1e-9)):
        raise MeasureError("the transfer curve does not rise with its input")
    if not swing > 0 or y[0] > -0.8 * swing or y[-1] < 0.9 * swing:
        raise MeasureError("the sweep does not reach the 10 % and 90 % points of the swing")
    full = np.interp(0.8 * swing, y, x) - np.interp(-0.8 * swing, y, x)
    half = np.interp(0.9 * swing, y, x) - np.interp(0.1 * swing, y, x)
    return swing / full, swing / half


def operating_swing(x, y, drive):
    """The lesser output magnitude of the two input states driven to +-drive."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or not (x[0] <= -drive and x[-1] >= drive) or not np.all(np.isfinite(y)):
        raise MeasureError("the sweep does not reach both input states")
    return min(abs(float(np.interp(drive, x, y))), abs(float(np.interp(-drive, x, y))))
