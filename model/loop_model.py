import numpy as np
from dataclasses import dataclass
from scipy import linalg, optimize

# The loop is taken as linear about the SSPD's zero and is solved exactly at the reference rate. Between
# two sampling instants the filter and the oscillator are a linear circuit driven by one rectangular
# pump pulse, so one period is a matrix exponential and the loop is a third-order discrete-time system.
# This keeps the pump's hold, its delay after the sampling instant and the C2 pole without the
# approximations of a continuous-time loop, and its step response is read at the same instants as the
# transistor loop's sampled phase. Part of the oscillator's gain can act through a first-order lag, as
# its vctrl step shows, which adds a fourth state.


@dataclass(frozen=True)
class Loop:
    slope: float                    # crossing slope at the hold capacitors, V/s
    gm: float                       # pump transconductance, S
    pump_ratio: float               # pump on time over the reference period
    resistor: float                 # ohm
    c1: float                       # F
    c2: float                       # F
    kvco: float                     # Hz/V at the locking band, at 3.2 GHz
    pump_delay: float = 0.0         # pump turn-on after the sampling instant, s
    leak: float = 0.0               # conductance from vctrl to ground, S
    lag_share: float = 0.0          # of kvco that acts through the lag
    lag_time: float = 5e-9          # s
    vco_frequency: float = 3.2e9
    reference_period: float = 10e-9

    def __post_init__(self):
        for name in ("slope", "gm", "pump_ratio", "resistor", "c1", "c2", "kvco", "vco_frequency",
                     "reference_period"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} is {value!r}, it must be positive")
        if not 0 <= self.leak < np.inf:
            raise ValueError(f"leak is {self.leak!r}, it must be zero or positive")
        if not -1 < self.lag_share < 1 or not 0 < self.lag_time < np.inf:
            raise ValueError(f"a lag of {self.lag_share!r} behind {self.lag_time!r} s is no lag of the oscillator")
        if self.pump_delay < 0 or self.pump_delay + self.pump_time > self.reference_period:
            raise ValueError("the pump pulse must fall inside one reference period")

    @property
    def pump_time(self):
        return self.pump_ratio * self.reference_period

    @property
    def vco_omega(self):
        return 2 * np.pi * self.vco_frequency


# GAINS

def pump_current_gain(loop):
    """Pump current per radian of oscillator phase while the pump is on, A/rad.

    The held voltage is slope x time error, and one radian of the oscillator is 1/omega of time.
    """
    return loop.slope / loop.vco_omega * loop.gm


def detector_gain(loop):
    """Mean pump current per radian, A/rad (K_pd)."""
    return pump_current_gain(loop) * loop.pump_ratio


def filter_impedance(loop, s):
    """Transimpedance of the second-order filter: R in series with C1, all across C2 and the leak."""
    return 1 / (loop.leak + s * loop.c2 + 1 / (loop.resistor + 1 / (s * loop.c1)))


def zero_frequency(loop):
    return 1 / (2 * np.pi * loop.resistor * loop.c1)


def pole_frequency(loop):
    return (loop.c1 + loop.c2) / (2 * np.pi * loop.resistor * loop.c1 * loop.c2)


def continuous_open_loop(loop, frequency):
    """Open-loop gain in the continuous-time approximation: the sampler as 1/T_ref, the pump pulse as a
    hold of width T_p after its delay, the filter and the oscillator's integrator with its lag."""
    s = 2j * np.pi * np.asarray(frequency, float)
    hold = (1 - np.exp(-s * loop.pump_time)) / (s * loop.reference_period) * np.exp(-s * loop.pump_delay)
    tuning = 1 - loop.lag_share + loop.lag_share / (1 + s * loop.lag_time)
    return pump_current_gain(loop) * hold * filter_impedance(loop, s) * 2 * np.pi * loop.kvco * tuning / s


# ONE REFERENCE PERIOD

STATES = 4
PHASE = 2


def continuous_system(loop):
    """State [v_C1, vctrl, oscillator phase in rad, lagging vctrl], driven by the pump current into
    vctrl."""
    r, c1, c2 = loop.resistor, loop.c1, loop.c2
    gain = 2 * np.pi * loop.kvco
    dynamics = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0.0, 0.0],
        [1 / (r * c2), -1 / (r * c2) - loop.leak / c2, 0.0, 0.0],
        [0.0, gain * (1 - loop.lag_share), 0.0, gain * loop.lag_share],
        [0.0, 1 / loop.lag_time, 0.0, -1 / loop.lag_time],
    ])
    drive = np.array([0.0, 1 / c2, 0.0, 0.0])
    return dynamics, drive


def period_map(loop):
    """x[n+1] = A x[n] + B u[n] over one reference period, u being the pump current while it is on."""
    dynamics, drive = continuous_system(loop)
    augmented = np.zeros((STATES + 1, STATES + 1))
    augmented[:STATES, :STATES] = dynamics
    augmented[:STATES, STATES] = drive
    during = linalg.expm(augmented * loop.pump_time)
    pulse = during[:STATES, STATES]
    after = linalg.expm(dynamics * (loop.reference_period - loop.pump_delay - loop.pump_time))
    period = linalg.expm(dynamics * loop.reference_period)
    return period, after @ pulse


def closed_map(loop):
    """Closed loop over one period with the reference phase as input: x[n+1] = A x[n] + B phi_ref[n]."""
    period, pulse = period_map(loop)
    gain = pump_current_gain(loop)
    output = np.zeros(STATES)
    output[PHASE] = 1.0
    return period - gain * np.outer(pulse, output), gain * pulse, output


# CLOSED LOOP

def closed_loop(loop, frequency):
    """Oscillator phase over reference phase at the sampling instants, at each frequency."""
    feedback, drive, output = closed_map(loop)
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, float)) * loop.reference_period)
    response = [output @ np.linalg.solve(point * np.eye(STATES) - feedback, drive) for point in z]
    return np.array(response)


def stable(loop):
    feedback, _, _ = closed_map(loop)
    return bool(np.max(np.abs(np.linalg.eigvals(feedback))) < 1)


def _magnitude_db(loop, frequency):
    return float(20 * np.log10(np.abs(closed_loop(loop, frequency)[0])))


def _grid(loop, points=600):
    return np.geomspace(1e3, 0.5 / loop.reference_period * 0.999, points)


def peaking_db(loop):
    """Highest closed-loop gain above its value at low frequency, dB (0 where it never rises)."""
    if not stable(loop):
        raise ValueError("the closed loop is unstable")
    grid = _grid(loop)
    gain = 20 * np.log10(np.abs(closed_loop(loop, grid)))
    top = int(np.argmax(gain))
    if top == 0:
        return 0.0
    bounds = (grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)])
    found = optimize.minimize_scalar(lambda f: -_magnitude_db(loop, f), bounds=bounds, method="bounded",
                                     options={"xatol": bounds[0] * 1e-6})
    return max(float(-found.fun), float(gain[top]), 0.0)


def bandwidth(loop):
    """The -3 dB frequency of the closed loop, Hz: the first fall through -3 dB after any peak."""
    if not stable(loop):
        raise ValueError("the closed loop is unstable")
    grid = _grid(loop)
    gain = 20 * np.log10(np.abs(closed_loop(loop, grid)))
    below = np.flatnonzero((gain[:-1] >= -3.0103) & (gain[1:] < -3.0103))
    if len(below) == 0:
        raise ValueError("the closed loop does not fall through -3 dB below half the reference rate")
    index = below[0]
    return float(optimize.brentq(lambda f: _magnitude_db(loop, f) + 3.0103, grid[index], grid[index + 1],
                                 xtol=1.0))


# STEP RESPONSE

def phase_step(loop, cycles, error, frequency_error=0.0, zero=0.0):
    """Sampled phase error at each of cycles sampling instants, s, the first being the release.

    The error is the oscillator crossing after the sampling instant (late is positive), released at error
    and settling on zero. frequency_error is the oscillator's offset at release, Hz (fast is positive),
    held as a filter charged that far from its lock voltage.
    """
    feedback, _, output = closed_map(loop)
    excess = frequency_error / loop.kvco
    state = np.array([excess, excess, -(error - zero) * loop.vco_omega, excess])
    errors = np.empty(cycles)
    for index in range(cycles):
        errors[index] = zero - (output @ state) / loop.vco_omega
        state = feedback @ state
    return errors


def summary(loop):
    return {
        "bw_mhz": bandwidth(loop) / 1e6,
        "peaking_db": peaking_db(loop),
        "kpd_ua_per_rad": detector_gain(loop) * 1e6,
        "zero_mhz": zero_frequency(loop) / 1e6,
        "pole_mhz": pole_frequency(loop) / 1e6,
    }
