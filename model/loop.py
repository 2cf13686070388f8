import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

SCAN_POINTS = 2000
LOWEST_HZ = 1e3
DELAY_STEPS = 40


class Loop:
    """Linear charge-pump loop: pump, filter, oscillator and divider.

    Phase errors are taken at the detector as fb less ref, so a late fb is positive. The transfers, the figures and
    averaged_step_error average the pump current over the reference period and delay it by delay_s, half a period
    unless given (0 leaves it out). phase_step_error takes the pump's charge at each reference edge and has no
    delay term."""

    def __init__(self, icp_a, kvco_hz_per_v, n, r1, c1, c2, r3, c3, fref_hz=250e6, delay_s=None):
        values = dict(icp_a=icp_a, kvco_hz_per_v=kvco_hz_per_v, n=n, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3,
                      fref_hz=fref_hz)
        for name, value in values.items():
            if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        self.icp_a = float(icp_a)
        self.kvco_hz_per_v = float(kvco_hz_per_v)
        self.n = float(n)
        self.r1, self.c1, self.c2 = float(r1), float(c1), float(c2)
        self.r3, self.c3 = float(r3), float(c3)
        self.fref_hz = float(fref_hz)
        self.delay_s = 0.5 / self.fref_hz if delay_s is None else float(delay_s)
        if not (math.isfinite(self.delay_s) and self.delay_s >= 0):
            raise ValueError(f"delay_s must be zero or positive, not {delay_s!r}")

    # blocks
    def filter_impedance(self, f_hz):
        """vctrl over the pump current (ohm): R1 and C1 in series, C2 across, then R3 into C3."""
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        series = self.r1 + 1 / (s * self.c1)
        pole = self.r3 + 1 / (s * self.c3)
        at_vc = 1 / (1 / series + s * self.c2 + 1 / pole)
        return at_vc / (1 + s * self.r3 * self.c3)

    def detector(self, f_hz):
        """Pump current per radian of phase error, with the sampling delay."""
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return self.icp_a / (2 * np.pi) * np.exp(-s * self.delay_s)

    def oscillator(self, f_hz):
        """Output phase (rad) per volt of vctrl."""
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return 2 * np.pi * self.kvco_hz_per_v / s

    # loop transfers
    def open_loop(self, f_hz):
        return self.detector(f_hz) * self.filter_impedance(f_hz) * self.oscillator(f_hz) / self.n

    def closed_loop(self, f_hz):
        """fb phase over ref phase, G/(1+G); the output phase is n times this."""
        gain = self.open_loop(f_hz)
        return gain / (1 + gain)

    def error_transfer(self, f_hz):
        """1/(1+G): the share of the free-running oscillator's phase noise that reaches the output."""
        return 1 / (1 + self.open_loop(f_hz))

    def pump_transfer_hz_per_a(self, f_hz):
        """Output frequency (Hz) per ampere of noise current into vc, closed loop.

        Divide by j f to get the output phase in radians per ampere."""
        return self.kvco_hz_per_v * self.filter_impedance(f_hz) * self.error_transfer(f_hz)

    def open_loop_phase_deg(self, f_hz):
        """Phase of the open-loop gain without wrapping, from -180 degrees at low frequency.

        The filter reduces to (1 + s T1)/(s P(s)) with T1 = R1 C1 and P(s) = Ctot + s b + s^2 C2 T1 T3, and P has
        positive coefficients, so its angle lies in 0 to 180 degrees."""
        omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
        t1, t3 = self.r1 * self.c1, self.r3 * self.c3
        total = self.c1 + self.c2 + self.c3
        middle = self.c1 * t3 + self.c2 * (t1 + t3) + self.c3 * t1
        top = self.c2 * t1 * t3
        angle = -np.pi + np.arctan(omega * t1) - np.arctan2(omega * middle, total - omega ** 2 * top)
        return np.degrees(angle - omega * self.delay_s)

    # figures
    def crossover_hz(self):
        return self._last_crossing(lambda f: np.abs(self.open_loop(f)) - 1.0, "|G| = 1")

    def bandwidth_hz(self):
        """-3 dB frequency of the closed loop, above any peaking."""
        return self._last_crossing(lambda f: np.abs(self.closed_loop(f)) - 1 / math.sqrt(2), "-3 dB")

    def phase_margin_deg(self):
        return float(180.0 + self.open_loop_phase_deg(self.crossover_hz()))

    def _last_crossing(self, function, what):
        grid = np.logspace(math.log10(LOWEST_HZ), math.log10(self.fref_hz / 2), SCAN_POINTS)
        values = function(grid)
        falling = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        if falling.size == 0:
            raise ValueError(f"no {what} crossing between {LOWEST_HZ:g} Hz and half the reference")
        k = falling[-1]
        return float(brentq(lambda f: float(function(f)), grid[k], grid[k + 1], xtol=1e-6, rtol=1e-12))

    # time response
    def state_matrix(self):
        """A of dx/dt = A x with the pump off, for x = (vc, series node, vctrl, error in s)."""
        period = 1 / self.fref_hz
        return np.array([
            [-1 / (self.r1 * self.c2) - 1 / (self.r3 * self.c2), 1 / (self.r1 * self.c2), 1 / (self.r3 * self.c2), 0],
            [1 / (self.r1 * self.c1), -1 / (self.r1 * self.c1), 0, 0],
            [1 / (self.r3 * self.c3), 0, -1 / (self.r3 * self.c3), 0],
            [0, 0, -self.kvco_hz_per_v * period / self.n, 0],
        ])

    def kick(self):
        """Change of x per second of error at a reference edge: the pump's charge Icp e lands on C2."""
        return np.array([self.icp_a / self.c2, 0.0, 0.0, 0.0])

    def phase_step_error(self, initial_error_s, t_s):
        """Detector phase error (s) at the times t_s after a reference phase step that leaves initial_error_s, from
        the loop sampled at the reference edges.

        The state x = (vc, series node, vctrl, error e) runs free between edges, x(t) = exp(A t) x. At edge k the
        pump delivers its charge Icp e_k as one pulse onto C2, x_k+ = x_k + b e_k with b = (Icp/C2, 0, 0, 0), and
        the next edge starts from x_k+1 = exp(A T) x_k+."""
        t_s = checked_times(initial_error_s, t_s)
        a, b = self.state_matrix(), self.kick()
        period = 1 / self.fref_hz
        edge = np.floor(t_s / period).astype(int)
        transition = expm(a * period)

        # edge by edge
        after = np.empty((edge.max() + 1, 4))
        state = np.array([0.0, 0.0, 0.0, float(initial_error_s)])
        for k in range(after.shape[0]):
            after[k] = state + b * state[3]
            state = transition @ after[k]

        # free run from the last edge
        free = expm(a * (t_s - edge * period)[:, None, None])
        return np.einsum("tj,tj->t", free[:, 3, :], after[edge])

    def averaged_step_error(self, initial_error_s, t_s):
        """Detector phase error (s) at the times t_s after a reference phase step, from the averaged loop: the pump
        current is Icp e / T, delayed by delay_s."""
        t_s = checked_times(initial_error_s, t_s)
        period = 1 / self.fref_hz
        a, b = self.state_matrix(), self.kick() / period
        if self.delay_s > 0:
            step = self.delay_s / DELAY_STEPS
            lag = DELAY_STEPS
        else:
            a = a.copy()
            a[:, 3] += b
            step = period / DELAY_STEPS
            lag = None
        count = int(math.ceil(t_s.max() / step)) + 1

        # first-order hold on the delayed error, exact between samples of a piecewise-linear input
        augmented = np.zeros((6, 6))
        augmented[:4, :4] = a
        augmented[:4, 4] = b if lag else 0
        augmented[4, 5] = 1
        transition = expm(augmented * step)
        phi, hold, slope = transition[:4, :4], transition[:4, 4], transition[:4, 5]

        state = np.array([0.0, 0.0, 0.0, float(initial_error_s)])
        errors = np.empty(count + 1)
        errors[0] = state[3]
        for k in range(count):
            if lag and k >= lag:
                first, second = errors[k - lag], errors[k + 1 - lag]
                state = phi @ state + hold * first + slope * (second - first) / step
            else:
                state = phi @ state
            errors[k + 1] = state[3]
        grid = step * np.arange(count + 1)
        return np.interp(t_s, grid, errors)


def checked_times(initial_error_s, t_s):
    t_s = np.asarray(t_s, dtype=float)
    if not math.isfinite(initial_error_s):
        raise ValueError("initial error is not finite")
    if t_s.ndim != 1 or t_s.size == 0 or not np.all(np.isfinite(t_s)) or np.any(t_s < 0):
        raise ValueError("times must be a list of finite values, none negative")
    return t_s
