import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import pllrun                                   # noqa: E402
import wrdata                                   # noqa: E402
from pllrun import RunError                     # noqa: E402

DECKS = ROOT / "model" / "decks"
FIGURE = re.compile(r"(?m)^figure (\w+) = (\S+)\s*$")
STATE = re.compile(r"(?m)^state (\S+) = (\S+)\s*$")


# RUNNING A DECK

@dataclass
class Run:
    figures: dict
    cpu: float                                  # s, user and system time of ngspice
    folder: Path
    state: dict                                 # V at the end of the run, of the nets that the deck echoes


def simulate(corner, name, parameters=None, lines=(), coil=False, tag=None, control=None):
    """Run model/decks/NAME.sp at the corner in its own folder.

    The corner's header and cells are included after the title line, followed by the parameters and
    any more lines. control, if given, takes the place of the deck's own control block. The figures
    are the deck's "figure NAME = VALUE" lines.
    """
    title, _, body = (DECKS / f"{name}.sp").read_text().partition("\n")
    if control is not None:
        circuit, found, _ = body.partition("\n.control")
        if not found:
            raise RunError(f"{name} has no control block to replace")
        body = "\n".join([circuit, *control, ".end", ""])
    includes = [corner.header, corner.netlist, pllrun.STANDARD_CELLS]
    if coil:
        includes.append(ROOT / "spice/coil.spice")
    head = [title, *(f'.include "{path}"' for path in includes)]
    head += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    head += list(lines)
    log = pllrun.ngspice("\n".join(head) + "\n" + body, corner.folder, tag or name)
    state = {net: float(value) for net, value in STATE.findall(log)}
    figures = {}
    for key, value in FIGURE.findall(log):
        try:
            figures[key] = float(value)
        except ValueError:
            raise RunError(f"{name}: figure {key} reads {value!r}") from None
        if not np.isfinite(figures[key]):
            raise RunError(f"{name}: figure {key} is {value}")
    return Run(figures, run_cpu(tag or name), corner.folder, state)


def run_cpu(name):
    """CPU of the last ngspice run of that name. The loop benches run decks in parallel threads, so the
    CPU of this process's children would also count the runs of the other threads."""
    for run, cpu in reversed(pllrun.LEDGER):
        if run == name:
            return cpu
    raise RunError(f"no CPU record of run {name}")


def starting_state(corner, name, parameters=None, lines=()):
    """Node voltages at the start of a transient of the deck's circuit, from a run of 2 ps, and its CPU."""
    tag = f"{name}_start"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 1p 2p",
               f"wrdata {tag}.txt all", ".endc"]
    run = simulate(corner, name, parameters, lines, tag=tag, control=control)
    columns = read_columns(run.folder / f"{tag}.txt", ["time"])
    state = {net: float(values[0]) for net, values in columns.items() if net != "time" and "#" not in net}
    if not state:
        raise RunError(f"{tag} wrote no node voltage")
    return state, run.cpu


def need(run, name, *keys):
    missing = [key for key in keys if key not in run.figures]
    if missing:
        raise RunError(f"{name} deck printed no {', '.join(missing)}")
    return [run.figures[key] for key in keys]


# BIAS

BIAS_OUTPUTS = ("vco", "sb", "sbr", "sspd", "div", "c2c", "ref", "fll", "out")


@dataclass
class Bias:
    currents: dict                              # A into each block, keyed as BIAS_OUTPUTS
    vmid: float
    vcm: float
    startup_time: float                         # s from enable to the last output at 90 %
    cpu: float


def bias(corner):
    run = simulate(corner, "bias")
    vmid, vcm = need(run, "bias", "vmid", "vcm")
    currents = dict(zip(BIAS_OUTPUTS, need(run, "bias", *(f"current_{name}" for name in BIAS_OUTPUTS))))
    startups = need(run, "bias", *(f"startup_{name}" for name in BIAS_OUTPUTS))
    if min(currents.values()) <= 0 or min(startups) <= 0:
        raise RunError(f"bias: an output never started (currents {currents}, start-up {startups})")
    return Bias(currents, vmid, vcm, max(startups), run.cpu)


def current_sources(bias, names, supply="vdd"):
    """Ideal sources of the bias block's own currents at this corner, one a block input."""
    return [f"ibias_{name} {supply} ibias_{name} {bias.currents[name]:.6e}" for name in names]


# LOOP FILTER

@dataclass
class Filter:
    resistor: float                             # ohm
    c1: float                                   # F
    c2: float                                   # F, everything on vctrl: filter, varactors, pumps, wire
    leak: float                                 # S from vctrl to ground, mostly the idle pumps
    precharge_resistance: float                 # ohm from C1's node to vmid with precharge high
    fit_error: float                            # largest error of the fitted impedance, share of |Z|
    cpu: float


def band_levels(band, vdd):
    if not 0 <= band <= 15:
        raise RunError(f"band {band} is outside 0 to 15")
    return {f"band{bit}": vdd if band >> bit & 1 else 0.0 for bit in range(4)}


def filter_impedance(frequency, resistor, c1, c2, leak):
    s = 2j * np.pi * frequency
    return 1 / (leak + s * c2 + 1 / (resistor + 1 / (s * c1)))


def fit_filter(frequency, impedance):
    """R, C1, C2 and the leak conductance whose impedance fits the measured one, as log-magnitude and phase."""
    from scipy import optimize

    def residual(logs):
        model = filter_impedance(frequency, *np.exp(logs))
        error = np.log(model / impedance)
        return np.concatenate([error.real, error.imag])

    start = np.log([10e3, 80e-12, 1.5e-12, 1e-12])
    found = optimize.least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12, max_nfev=2000)
    values = np.exp(found.x)
    worst = float(np.max(np.abs(filter_impedance(frequency, *values) / impedance - 1)))
    return values, worst


def read_columns(path, names):
    """Named columns of a wrdata file."""
    return wrdata.read(path, names, RunError)


HOLD_OHM = 10e9                         # holds vctrl at the lock voltage in the filter deck


def loop_filter(corner, bias, band, vlock):
    parameters = {"vmid": bias.vmid, "vcm": bias.vcm, "vlock": vlock, "hold_ohm": HOLD_OHM, **band_levels(band, corner.vdd)}
    run = simulate(corner, "filter", parameters, current_sources(bias, ("vco", "sb", "sspd", "fll")), coil=True)
    columns = read_columns(run.folder / "filter_ac.txt", ["frequency", "z_real", "z_imag"])
    impedance = columns["z_real"] + 1j * columns["z_imag"]
    (resistor, c1, c2, leak), worst = fit_filter(columns["frequency"], impedance)
    if worst > 0.05:
        raise RunError(f"the filter model misses the measured impedance by {worst:.1%}")
    switch, = need(run, "filter", "precharge_resistance")
    return Filter(resistor, c1, c2, max(leak - 1 / HOLD_OHM, 0.0), switch, worst, run.cpu)


# HELPER PUMP

@dataclass
class HelperPump:
    up: float                                   # A into vctrl with up on
    down: float                                 # A out of vctrl with dn on
    leak: float                                 # A into vctrl, enabled and idle
    compliance: float                           # V from a rail over which the current falls to zero
    cpu: float


def helper_pump(corner, bias, vlock):
    run = simulate(corner, "helper_pump", {"vlock": vlock}, current_sources(bias, ("fll",)))
    up, down, leak, down_half, up_half = need(run, "helper_pump", "up", "down", "leak", "down_half_v", "up_half_v")
    if up <= 0 or down <= 0 or not 0 < down_half < vlock or not 0 < up_half < corner.vdd - vlock:
        raise RunError(f"helper pump: up {up:.3g} A, down {down:.3g} A, half current at {down_half:.3g} V "
                       f"and {up_half:.3g} V from the rails")
    return HelperPump(up, down, leak, 2 * max(down_half, up_half), run.cpu)


# DISCRIMINATOR

@dataclass
class Discriminator:
    dead_zone: dict                             # s of skew at which a pump first moves 1 fC, "up" and "down"
    lol_threshold: dict                         # s of skew at which lol_flop sets
    activity_threshold: dict                    # s of skew at which the activity flop sets
    reset_pulse: float                          # s, up and dn both high at zero skew
    flop_delay: float                           # s, lol_up to lol
    cpu: float


def discriminator(corner, bias, vlock):
    lines = [f"ibias_up vdd ibias_up {bias.currents['fll']:.6e}", f"ibias_dn vdd ibias_dn {bias.currents['fll']:.6e}"]

    # Every transient of the deck starts from the same operating point, whose search costs about as
    # much as the transient. One short run finds it, and .ic hands it to all of them.
    start, start_cpu = starting_state(corner, "discriminator", {"vlock": vlock}, lines)
    run = simulate(corner, "discriminator", {"vlock": vlock}, [*lines, *initial_conditions(start)])
    thresholds = {}
    for kind in ("dead_zone", "lol", "activity"):
        values = need(run, "discriminator", f"threshold_{kind}_up", f"threshold_{kind}_down")
        if max(values) > 998:
            raise RunError(f"discriminator: {kind} is not reached below 200 ps of skew on one side")
        thresholds[kind] = {"up": values[0] * 1e-12, "down": values[1] * 1e-12}
    reset_pulse, flop_delay = need(run, "discriminator", "reset_pulse", "flop_delay")
    return Discriminator(thresholds["dead_zone"], thresholds["lol"], thresholds["activity"], reset_pulse,
                         flop_delay, run.cpu + start_cpu)


# SAMPLED WAVEFORMS

def window_mean(time, value, start, stop, points=200):
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.interp(grid, time, value)))


def nearest(events, at):
    """The event nearest each time in at."""
    index = np.clip(np.searchsorted(events, at), 1, len(events) - 1)
    before, after = events[index - 1], events[index]
    return np.where(at - before <= after - at, before, after)


def state_nets(path, instances, nets=()):
    """Nets inside the given instances, and the given top-level nets, that a run's wrdata file holds."""
    columns = read_columns(path, nets)
    names = [name for name in columns if name in nets or
             (name.count(".") == 1 and name.split(".")[0] in instances and "#" not in name)]
    if not any("." in name for name in names):
        raise RunError(f"{path} holds no net of {', '.join(instances)}")
    return names, {name: float(columns[name][-1]) for name in names}


def initial_conditions(values):
    pairs = [f"v({name})={value:.6g}" for name, value in values.items()]
    return [".ic " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]


def state_control(names):
    """A control block naming the nets whose last values the deck echoes for the next run."""
    return [".control", f"set state_nodes = ( {' '.join(names)} )", ".endc"]


# SSPD

VCO_PERIOD = 1 / 3.2e9
REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 200e-12                # ref_in from the board, 0 to 100 %, through 50 ohm
PREROLL_EDGE = 2e-9                     # first reference edge of the pre-roll
PREROLL_CYCLES = 40                     # the switched-capacitor tail references settle in about 300 ns
PREROLL_STOP = 398e-9                   # just after the last falling edge, as at the sweeps' start
# A pre-roll preset from the oscillator's, which has settled the sampler buffer and the bias, only
# waits for the reference buffer and the SSPD.
PRESET_CYCLES = 10
PRESET_INSTANCES = ("xsb", "xbias")
PRESET_NETS = ("vmid", "vcm", "ibias_sb")
SWEEP_EDGE = 24e-9                      # the tank runs this long before the first sample, because the
                                        # sampler's track nodes are AC-coupled
# Coarse steps about the guess, far ends first, ending on the guess for the fine sweep to go on from.
COARSE = np.array([-4, -3, 3, -1, 1, -2, 2, 0]) * VCO_PERIOD / 8
FINE = np.array([-12e-12, -4e-12, 4e-12, 12e-12])
# Each sample leaves part of its charge on the sampler's AC-coupled track node, which still holds a
# share of it at the next sample, so each fine point is sampled DWELL times and only the last counts.
# The first point, which follows the coarse sweep's large step, is sampled once more.
DWELL = 2
NEAR = 22e-12                           # the gains are fitted over errors this close to the zero
SSPD_INSTANCES = ("xsb", "xsspd", "xref", "xbias", "xpfd")
SSPD_NETS = ("in_p", "in_n", "vmid", "vcm", "ibias_sb", "ibias_sspd", "ibias_ref", "sample_clock", "pfd_reference", "sb_p", "sb_n")
SHAPE = np.linspace(-0.1, 0.9, 401) * REFERENCE_PERIOD     # pump current grid about each sampling instant
SWEEP_STEP = 8e-12                      # largest time step, 39 a VCO period. A run that stops on a whole
                                        # number of steps avoids a last step of 1e-23 s that ngspice refuses.


@dataclass
class Sspd:
    zero: float                 # s, tank crossing after the sampling instant at zero mean charge
    zero_buffer: float          # s, the same point as the sb_p - sb_n crossing after the instant
    slope: float                # V/s, held differential voltage per s of tank crossing time at the zero
    gm: float                   # S, pump current during the pulse per volt held
    pump_ratio: float           # effective pump on time over the reference period
    pump_delay: float           # s from the sampling instant to the start of the effective pulse
    swing: float                # V, where the held voltage's ramp through the zero clips
    range_early: float          # s of tank phase from the zero back to the unstable point
    range_late: float           # s of tank phase from the zero on to the unstable point
    buffer_delay: float         # s, tank crossing to sampler buffer crossing in the fine sweep's track phases
    sample_delay: float         # s, ref_in rising to sample_clock falling, both through vdd/2
    replica_delay: float        # s, ref_in rising to pfd_reference rising
    cycles: list                # one record a sampling instant, both sweeps
    cpu: float

    @property
    def kpd(self):
        """Mean pump current per radian of oscillator phase, A/rad."""
        return self.slope * VCO_PERIOD / (2 * np.pi) * self.gm * self.pump_ratio


def preroll_stop(cycles):
    """End of a pre-roll of that many reference cycles, 1 ns after its last falling edge."""
    return PREROLL_EDGE + (cycles - 1) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2 + 1e-9


def preset_nets(state):
    """The nets of an oscillator pre-roll's state that the SSPD deck holds under the same names."""
    return {name: value for name, value in state.items()
            if name in PRESET_NETS or name.split(".")[0] in PRESET_INSTANCES}


def continued_edges(resume, first_edge):
    """Reference edges from resume, the pre-roll's next edge in a sweep's own time, up to the sweep's first.

    The sampler buffer's tail comes from a switched-capacitor reference on the sampling clock. A clock
    stopped for two cycles took a quarter of the buffer's swing away, and it came back over about 150 ns,
    through both sweeps, so the reference runs on from the pre-roll without a gap.
    """
    count = (first_edge - resume) / REFERENCE_PERIOD
    if count < 0 or abs(count - round(count)) > 1e-6:
        raise RunError(f"a sweep's first edge at {first_edge:.4e} s is off the pre-roll's reference from {resume:.4e} s")
    return [resume + k * REFERENCE_PERIOD for k in range(round(count))]


def reference_pwl(vdd, edges, stop):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (fall, vdd), (fall + REFERENCE_EDGE, 0.0)]
    return "vref ref_source 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points if t < stop) + ")"


def offset_pwl(instants, errors, start, shift=0.0):
    """The tank's delay in ns, holding start and then stepping early in each track phase so that the
    sine's rising crossing falls errors after the expected sampling instants. shift is the time that
    the sine has already run. Each step takes the short way round the VCO period."""
    value = start
    points = [(0.0, value)]
    for instant, error in zip(instants, errors):
        target = instant + error + shift
        step = (target - value + VCO_PERIOD / 2) % VCO_PERIOD - VCO_PERIOD / 2
        if abs(step) < 1e-15:
            continue
        begin = instant - REFERENCE_PERIOD / 2 + 0.4e-9
        if begin <= points[-1][0]:
            raise RunError(f"the tank cannot move to {error * 1e12:.1f} ps before the instant at {instant:.4e} s")
        points += [(begin, value), (begin + 2e-9, value + step)]
        value += step
    return "voffset offset 0 pwl(" + " ".join(f"{t:.6e} {v * 1e9:.9g}" for t, v in points) + ")", value


TRACK_WINDOW = (-3e-9, -1e-9)           # tank crossings this long before a sampling instant, in its
                                        # track phase and clear of the sampler's kick


def track_delays(tank, buffer, instant):
    """Tank crossing to the next sampler buffer crossing, for each tank crossing in the track phase
    before instant."""
    away = tank[(tank > instant + TRACK_WINDOW[0]) & (tank < instant + TRACK_WINDOW[1])]
    return [float(buffer[buffer > edge][0] - edge) for edge in away if np.any(buffer > edge)]


def sspd_cycles(columns, vdd):
    """Per sampling instant: the tank and buffer errors, the held voltage and the pump's charge, flat
    current and current waveform."""
    time = columns["time"]
    instants = wrdata.crossings(time, columns["v(sample_clock)"], vdd / 2, rising=False)
    tank = wrdata.crossings(time, columns["tank"], 0.0, rising=True)
    buffer = wrdata.crossings(time, columns["buffer"], 0.0, rising=True)
    if len(instants) < 2 or len(tank) < 40 or len(buffer) < 40:
        raise RunError("the SSPD run shows too few sampling instants or crossings")
    records = []
    for instant in instants:
        if instant + 0.9 * REFERENCE_PERIOD > time[-1]:
            break
        crossing = float(nearest(tank, np.array([instant]))[0])
        delays = track_delays(tank, buffer, instant) or [np.nan]
        start, stop = instant - 0.1 * REFERENCE_PERIOD, instant + 0.9 * REFERENCE_PERIOD
        records.append({
            "instant": float(instant),
            "tank_error": crossing - float(instant),
            "error": float(nearest(buffer, np.array([instant]))[0] - instant),
            "buffer_delay": float(np.mean(delays)),
            "held": window_mean(time, columns["held"], instant + 0.5e-9, instant + 0.4 * REFERENCE_PERIOD),
            "current": window_mean(time, columns["pump"], instant + 0.1 * REFERENCE_PERIOD, instant + 0.4 * REFERENCE_PERIOD),
            "charge": wrdata.integral(time, columns["pump"], start, stop),
            "shape": np.interp(instant + SHAPE, time, columns["pump"]),
        })
    return records


def rising_zero(errors, charges):
    """Error at which the charge rises through zero (the stable point) and where it falls (the unstable
    one), on a sweep over one VCO period."""
    order = np.argsort(errors)
    x, y = np.asarray(errors)[order], np.asarray(charges)[order]
    x, y = np.append(x, x[0] + VCO_PERIOD), np.append(y, y[0])
    rises = [i for i in range(len(x) - 1) if y[i] <= 0 < y[i + 1]]
    falls = [i for i in range(len(x) - 1) if y[i] > 0 >= y[i + 1]]
    if len(rises) != 1 or len(falls) != 1:
        raise RunError(f"the pump charge over one VCO period does not cross zero once each way "
                       f"({len(rises)} rising, {len(falls)} falling): a wrong sign or a kink")
    return [float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])) for i in (rises[0], falls[0])]


def ramp_limit(slope, highest):
    """Where the held voltage's ramp through the zero clips: the highest held voltage. The ramp turns back
    a quarter of a VCO period from the zero, so it cannot reach past slope times that."""
    reach = slope * VCO_PERIOD / 4
    if not 0 < highest <= reach:
        raise RunError(f"the held voltage peaks at {highest:.3g} V, beyond the {reach:.3g} V that a ramp of the "
                       "slope at the zero reaches in a quarter of a VCO period")
    return float(highest)


def pump_timing(records, charge_per_volt, gm):
    """Effective on time and its start after the sampling instant, from the difference of the current
    waveforms at the largest and smallest held voltages, which cancels the kicks common to both."""
    high = max(records, key=lambda r: r["held"])
    low = min(records, key=lambda r: r["held"])
    difference = (low["shape"] - high["shape"]) / (high["held"] - low["held"])
    area = np.trapezoid(difference, SHAPE)
    if area == 0:
        raise RunError("the pump current does not follow the held voltage")
    centre = np.trapezoid(difference * SHAPE, SHAPE) / area
    width = abs(charge_per_volt / gm)
    return width, float(centre - width / 2)


def sspd(corner, amplitude, vlock, guess=-30e-12, preset=None):
    """The SSPD's zero, gains and range at the corner.

    A pre-roll settles the slow nodes with the tank at rest. The coarse sweep then runs the tank for
    SWEEP_EDGE and steps its phase over one VCO period about guess (the expected zero, as a tank
    crossing after the sampling instant), ending on guess. The fine sweep continues from the coarse
    one's last state and sine, by then over 100 ns into the tank's running, and steps about the zero
    that the coarse sweep found. preset is the state at the end of the oscillator's pre-roll, which
    shortens this one.
    """
    vdd = corner.vdd
    cpu = 0.0

    # PRE-ROLL
    shared = preset_nets(preset or {})
    if preset is not None and not any(name.startswith("xsb.") for name in shared):
        raise RunError("the oscillator's pre-roll state holds no net of the sampler buffer")
    cycles = PRESET_CYCLES if shared else PREROLL_CYCLES
    edges = [PREROLL_EDGE + k * REFERENCE_PERIOD for k in range(cycles)]
    stop = preroll_stop(cycles)
    parameters = {"amplitude": 0.0, "shift": 0.0, "vlock": vlock, "stop": stop,
                  "start": stop - 12e-9, "preroll": 1, "step": SWEEP_STEP}
    run = simulate(corner, "sspd", parameters, [reference_pwl(vdd, edges, stop), "voffset offset 0 0",
                                                *initial_conditions(shared), *state_control(["vmid"])],
                   tag="sspd_preroll")
    cpu += run.cpu
    columns = read_columns(run.folder / "sspd_preroll.txt", ["time", "ref_in", "sample_clock"])
    rise = wrdata.crossings(columns["time"], columns["ref_in"], vdd / 2, rising=True)
    fall = wrdata.crossings(columns["time"], columns["sample_clock"], vdd / 2, rising=False)
    if len(rise) == 0 or not np.any(fall > rise[-1]):
        raise RunError("the pre-roll shows no sampling edge after its last reference edge")
    expected_delay = fall[fall > rise[-1]][0] - rise[-1]
    names, state = state_nets(run.folder / "sspd_preroll.txt", SSPD_INSTANCES, SSPD_NETS)

    # SWEEPS
    def sweep(name, first_edge, errors, start, shift, lead=()):
        edges = [first_edge + k * REFERENCE_PERIOD for k in range(len(errors))]
        stop = np.ceil((edges[-1] + 0.95 * REFERENCE_PERIOD) / SWEEP_STEP) * SWEEP_STEP
        instants = [edge + REFERENCE_EDGE / 2 + expected_delay for edge in edges]
        offset, final = offset_pwl(instants, errors, start, shift)
        parameters = {"amplitude": amplitude, "shift": shift, "vlock": vlock, "stop": stop, "start": 0.0, "preroll": 0,
                      "step": SWEEP_STEP}
        lines = [reference_pwl(vdd, [*lead, *edges], stop), offset, *initial_conditions(state), *state_control(names)]
        run = simulate(corner, "sspd", parameters, lines, tag=name)
        waves = run.folder / f"{name}_waves.txt"
        if not (run.folder / "sspd_waves.txt").is_file():
            raise RunError(f"{name} wrote no waveforms")
        (run.folder / "sspd_waves.txt").replace(waves)
        columns = read_columns(waves, ["time", "v(sample_clock)", "v(ref_in)", "v(pfd_reference)", "tank", "buffer",
                                       "held", "pump"])
        missing = [net for net in names if net not in run.state]
        if missing:
            raise RunError(f"{name} echoed no final value of {', '.join(missing[:5])}")
        records = [record for record in sspd_cycles(columns, vdd) if record["instant"] > edges[0]]
        return records, columns, run, stop, final

    coarse_errors = [guess + offset for offset in COARSE]
    first = SWEEP_EDGE
    start = first + REFERENCE_EDGE / 2 + expected_delay + coarse_errors[0]
    lead = continued_edges(edges[-1] + REFERENCE_PERIOD - stop, first)
    coarse, columns, run, stop, final = sweep("sspd_coarse", first, coarse_errors, start, 0.0, lead)
    cpu += run.cpu
    stable, _ = rising_zero([r["tank_error"] for r in coarse], [r["charge"] for r in coarse])
    state = run.state

    # The sampling instants fall a few ps from where the pre-roll put them (14 ps at the fast corner),
    # so the fine sweep aims at the zero by the coarse sweep's own measured errors.
    if len(coarse) != len(coarse_errors):
        raise RunError(f"the coarse sweep shows {len(coarse)} sampling instants for {len(coarse_errors)} steps")
    slip = float(np.median([(r["tank_error"] - target + VCO_PERIOD / 2) % VCO_PERIOD - VCO_PERIOD / 2
                            for r, target in zip(coarse, coarse_errors)]))
    aim = stable - slip

    # The fine sweep's first edge comes one period after the coarse sweep's last.
    resume = first + len(coarse_errors) * REFERENCE_PERIOD - stop
    targets = [coarse_errors[-1], aim + FINE[0], *np.repeat(aim + FINE, DWELL)]
    fine, _, run, _, _ = sweep("sspd_fine", resume, targets, final, stop)
    cpu += run.cpu
    if len(fine) != len(targets):
        raise RunError(f"the fine sweep shows {len(fine)} sampling instants for {len(targets)} steps")
    records, fine_records = coarse + fine, fine
    fine = [fine[1 + DWELL * (point + 1)] for point in range(len(FINE))]

    # FITS NEAR THE ZERO
    # The range comes from the coarse sweep; the gains and the zero from the fine one alone, whose
    # state has settled for over 100 ns with the tank running.
    _, unstable = rising_zero([r["tank_error"] for r in coarse], [r["charge"] for r in coarse])
    errors = np.array([r["tank_error"] for r in fine])
    charges = np.array([r["charge"] for r in fine])
    held = np.array([r["held"] for r in fine])
    currents = np.array([r["current"] for r in fine])
    zero = stable
    near = np.abs(errors - zero) <= NEAR
    if np.count_nonzero(near) < 4:
        raise RunError(f"only {np.count_nonzero(near)} sampling instants within {NEAR * 1e12:.0f} ps of the zero")
    charge_fit = np.polynomial.Polynomial.fit(errors[near] - zero, charges[near], 2).convert()
    roots = [root.real for root in charge_fit.roots() if abs(root.imag) < 1e-18 and abs(root.real) < NEAR]
    if not roots:
        raise RunError("the pump charge of the fine sweep does not pass zero near the coarse estimate")
    zero += min(roots, key=abs)
    shifted = errors[near] - zero
    slope = float(np.polynomial.Polynomial.fit(shifted, held[near], 2).convert().deriv()(0.0))
    buffer_error = np.array([r["error"] for r in fine])[near]
    zero_buffer = float(np.polynomial.Polynomial.fit(shifted, buffer_error, 1).convert()(0.0))
    gm = float(np.polyfit(held[near], currents[near], 1)[0])
    per_volt = float(np.polyfit(held[near], charges[near], 1)[0])
    if slope >= 0 or gm >= 0 or per_volt >= 0:
        raise RunError(f"SSPD slope {slope:.3g} V/s, G_m {gm:.3g} S, charge per volt {per_volt:.3g} C/V: "
                       "a late crossing must hold a negative voltage that pumps charge into vctrl")
    width, begin = pump_timing(coarse, per_volt, gm)
    late = (unstable - zero) % VCO_PERIOD

    # REFERENCE EDGES
    time = columns["time"]
    reference = wrdata.crossings(time, columns["v(ref_in)"], vdd / 2, rising=True)
    falls = wrdata.crossings(time, columns["v(sample_clock)"], vdd / 2, rising=False)
    replica = wrdata.crossings(time, columns["v(pfd_reference)"], vdd / 2, rising=True)
    return Sspd(
        zero=float(zero), zero_buffer=zero_buffer, slope=-slope, gm=-gm, pump_ratio=width / REFERENCE_PERIOD,
        pump_delay=begin, swing=ramp_limit(-slope, max(abs(r["held"]) for r in coarse)),
        range_early=float(VCO_PERIOD - late), range_late=float(late),
        buffer_delay=float(np.nanmedian([r["buffer_delay"] for r in fine_records])),
        sample_delay=float(np.mean(nearest(falls, reference + 0.1e-9) - reference)),
        replica_delay=float(np.mean(nearest(replica, reference + 0.3e-9) - reference)),
        cycles=records, cpu=cpu)


# OSCILLATOR

COIL_INDUCTANCE = 2e-9                  # differential, times the corner's coil_l_scale
BOLTZMANN = 1.380649e-23
START_SEGMENT = 24e-9                   # band 0 at vdd/2 from the kick: the start-up, then the sampler buffers'
                                        # gate bias, which loads the tank, settles with a 21 ns time constant
SETTLE_SEGMENT = 10e-9                  # band 8 at vdd/2 after its switch turns on
SEGMENT = 5e-9
COUNTED = 4e-9                          # the frequency is fitted to the crossings of each segment's end
OSCILLATOR_INSTANCES = ("xvco", "xsb", "xsbr", "xout", "xbias")
OSCILLATOR_NETS = ("vmid", "vcm", "ibias_vco", "ibias_sb", "ibias_sbr", "ibias_out", "sample_clock")


@dataclass
class Oscillator:
    controls: list              # V, the vctrl points of the table
    table: np.ndarray           # Hz, [band, point]
    band: int                   # the band nearest 3.2 GHz at vdd/2, as the band search leaves it
    vlock: float                # V for 3.2 GHz in that band
    kvco: float                 # Hz/V at 3.2 GHz in that band
    amplitude: float            # V, tank peak a side at the lock point
    startup_time: float         # s from bias to 90 % amplitude, growing from the tank's thermal noise
    drift: float                # largest share of f by which a swept band moved at vdd/2 over its sweep
    cpu: float
    preroll: dict = field(default_factory=dict)     # V at the end of the pre-roll, of its blocks' nets


def schedule_lines(vdd, segments):
    """PWL sources of the band bits and vctrl for (band, vctrl, length) segments, and the segments' ends."""
    ends = list(np.cumsum([length for _, _, length in segments]))
    lines = []
    for bit in range(4):
        points = [(0.0, vdd * (segments[0][0] >> bit & 1))]
        for end, (band, _, _) in zip(ends[:-1], segments[1:]):
            points += [(end, points[-1][1]), (end + 50e-12, vdd * (band >> bit & 1))]
        lines.append(f"vband{bit} band{bit}_source 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")")
    points = [(0.0, segments[0][1])]
    for end, (_, vctrl, _) in zip(ends[:-1], segments[1:]):
        points += [(end, points[-1][1]), (end + 0.5e-9, vctrl)]
    lines.append("vctrl_source vctrl_source 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")")
    return lines, [0.0, *ends]


def segment_figures(columns, times):
    """Frequency and differential peak amplitude over the last COUNTED of each segment."""
    time, tank = columns["time"], columns["tank"]
    rising = wrdata.crossings(time, tank, 0.0, rising=True)
    figures = []
    for end in times[1:]:
        inside = rising[(rising > end - COUNTED) & (rising <= end)]
        if len(inside) < 8:
            raise RunError(f"the oscillator shows {len(inside)} crossings before {end * 1e9:.1f} ns")
        period = np.polyfit(np.arange(len(inside)), inside, 1)[0]
        side = columns["v(tank_p)"][(time > end - COUNTED) & (time <= end)]
        figures.append((1 / period, float(np.ptp(side) / 2)))
    return figures


def startup(columns, end, frequency, inductance, temperature):
    """Time from the kick to 90 % amplitude, moved back to a start from the tank's thermal noise.

    The envelope grows exponentially from the kick; its rate is fitted between 1 and 20 % of the
    final amplitude, and the time to grow from kT/C up to the kick's level is added.
    """
    time, tank = columns["time"], columns["tank"]
    inside = time <= end
    rising = wrdata.crossings(time[inside], tank[inside], 0.0, rising=True)
    peaks_at, peaks = [], []
    for left, right in zip(rising[:-1], rising[1:]):
        window = (time >= left) & (time <= right)
        peaks_at.append(0.5 * (left + right))
        peaks.append(np.ptp(tank[window]) / 2)
    peaks_at, peaks = np.array(peaks_at), np.array(peaks)
    if len(peaks) < 20:
        raise RunError("the oscillator did not start in its first segment")
    final = np.median(peaks[peaks_at > end - COUNTED])
    growing = (peaks > 0.01 * final) & (peaks < 0.2 * final)
    if np.count_nonzero(growing) < 3:
        raise RunError("too few cycles of exponential growth to fit the start-up rate")
    rate, intercept = np.polyfit(peaks_at[growing], np.log(peaks[growing]), 1)
    reached = peaks_at[np.flatnonzero(peaks >= 0.9 * final)[0]]
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * inductance)
    noise = np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)
    kick_level = np.exp(intercept + rate * 0.1e-9)
    return float(reached + np.log(kick_level / noise) / rate)


SWEEP_BANDS = (0, 8, 15)                # bands run over vctrl; the others are interpolated in the code
SWEEP_ORDER = (0, 1, 3, 4, 2)           # vctrl points in run order, ending on vdd/2 to read the drift


def oscillator(corner, temperature, coil_scale):
    """Frequency against band and vctrl, from one run that starts in band 0 and only ever turns bank
    switches on, because a switch turning off recharges its nodes through 31 kOhm for tens of ns.

    Bands 0, 8 and 15 are run over five vctrl values, and bands 12 and 14 at vdd/2. The bank's
    branches and the varactors are parallel, so 1/f^2 is the sum of a band term and a vctrl term. The
    vctrl term changes a little with the band through the tank's amplitude, so it is interpolated
    in the code between the three swept bands.
    """
    vdd, mid = corner.vdd, corner.vdd / 2
    inductance = COIL_INDUCTANCE * coil_scale
    cpu = 0.0

    # PRE-ROLL
    # 10 ohm across the tank holds the oscillator off while the loads' and the bank's slow nodes settle.
    stop = PREROLL_STOP
    lines, _ = schedule_lines(vdd, [(0, mid, stop)])
    run = simulate(corner, "oscillator", {"stop": stop, "start": stop - 2e-9, "preroll": 1},
                   [*lines, "rdamp tank_p tank_n 10", *state_control(["vmid"])], coil=True, tag="oscillator_preroll")
    cpu += run.cpu
    _, state = state_nets(run.folder / "oscillator_preroll.txt", OSCILLATOR_INSTANCES, OSCILLATOR_NETS)

    # STEPPED RUN
    controls = list(np.linspace(0.3, vdd - 0.3, 5))
    segments, mids, sweeps = [], {}, {}

    def add(band, control, length):
        segments.append((band, control, length))
        return len(segments) - 1

    for band, lead in ((0, START_SEGMENT), (8, SETTLE_SEGMENT), (12, SEGMENT), (14, SEGMENT), (15, SEGMENT)):
        mids[band] = add(band, mid, lead)
        if band in SWEEP_BANDS:
            sweeps[band] = [add(band, controls[index], SEGMENT) for index in SWEEP_ORDER]
    lines, times = schedule_lines(vdd, segments)
    run = simulate(corner, "oscillator", {"stop": times[-1], "start": 0.0, "preroll": 0},
                   [*lines, *initial_conditions(state), *state_control(["vmid"])], coil=True, tag="oscillator_run")
    cpu += run.cpu
    columns = read_columns(run.folder / "oscillator_waves.txt", ["time", "tank", "v(tank_p)"])
    found = segment_figures(columns, times)
    start = startup(columns, times[1], found[0][0], inductance, temperature)

    # VCTRL
    # Each sweep drifts slowly with the tank's amplitude; vdd/2 is run before and after it, and each
    # point is corrected in proportion to its time.
    curves, amplitudes, drifts = {}, {}, []
    for band, indices in sweeps.items():
        before, after = found[mids[band]][0], found[indices[-1]][0]
        rate = (after - before) / (times[indices[-1] + 1] - times[mids[band] + 1])
        drifts.append((after - before) / before)
        curves[band], amplitudes[band] = np.empty(5), np.empty(5)
        for index, segment in zip(SWEEP_ORDER, indices):
            curves[band][index] = found[segment][0] - rate * (times[segment + 1] - times[mids[band] + 1])
            amplitudes[band][index] = found[segment][1]
    table, band, vlock, kvco, amplitude = oscillator_fit({band: found[index][0] for band, index in mids.items()},
                                                         curves, amplitudes, controls, vdd)
    return Oscillator(controls=[float(value) for value in controls], table=table, band=band, vlock=vlock, kvco=kvco,
                      amplitude=amplitude, startup_time=start, drift=float(max(drifts, key=abs)), cpu=cpu,
                      preroll=state)


def oscillator_fit(at_mid, curves, amplitudes, controls, vdd, target=3.2e9):
    """The table of every band, and the band, vctrl, gain and amplitude at target.

    at_mid: Hz at vdd/2 of bands 0, 8, 12, 14 and 15. curves and amplitudes: Hz and V over controls of
    the swept bands 0, 8 and 15. 1/f^2 is a band term, additive in the bits, plus a vctrl term that is
    interpolated in the code between the swept bands.
    """
    square = {band: f ** -2 for band, f in at_mid.items()}
    bits = [square[15] - square[14], square[14] - square[12], square[12] - square[8], square[8] - square[0]]
    if max(bits) >= 0:
        raise RunError(f"a bank bit does not raise the frequency: {at_mid}")
    for band, curve in curves.items():
        if np.any(np.diff(curve) <= 0):
            raise RunError(f"band {band} does not tune upwards with vctrl: {curve}")

    def band_square(code):
        return square[0] + sum(bits[bit] for bit in range(4) if code >> bit & 1)

    def between(code, values):
        low, high = (0, 8) if code <= 8 else (8, 15)
        return values[low] + (code - low) / (high - low) * (values[high] - values[low])

    varactor = {band: curve ** -2 - at_mid[band] ** -2 for band, curve in curves.items()}
    table = np.array([[(band_square(code) + extra) ** -0.5 for extra in between(code, varactor)] for code in range(16)])
    band = int(np.argmin([abs(band_square(code) ** -0.5 - target) for code in range(16)]))
    shape = np.polynomial.Polynomial.fit(controls, between(band, varactor), 3)
    roots = [root.real for root in (shape - (target ** -2 - band_square(band))).roots()
             if abs(root.imag) < 1e-9 and 0 < root.real < vdd]
    if not roots:
        raise RunError(f"band {band} does not reach {target / 1e9:g} GHz within the supply")
    vlock = float(min(roots, key=lambda root: abs(root - vdd / 2)))
    kvco = float(-0.5 * target ** 3 * shape.deriv()(vlock))
    return table, band, vlock, kvco, float(np.interp(vlock, controls, between(band, amplitudes)))


# OSCILLATOR STEP

STEP_VCTRL = 10e-3                      # V, small against the 150 mV between the table's points
STEP_TIME = 16e-9                       # after the kick; the tank has reached most of its swing
STEP_STOP = 40e-9
STEP_SETTLE = 1e-9                      # left out after the step, while the feed charges vctrl
STEP_LAG_TIMES = np.geomspace(0.5e-9, 50e-9, 81)


@dataclass
class OscillatorStep:
    vctrl: float                # V before the step, at the oscillator bench's lock band
    kvco: float                 # Hz/V, the settled frequency step over the vctrl step
    lag_share: float            # of kvco that comes through a first-order lag
    lag_time: float             # s
    fit_rms: float              # s of crossing time
    tank_delay: float           # s, tank crossing to sampler buffer crossing in the track phase
    tank_amplitude: float       # V a side, the tank's fundamental at the end of the run
    cpu: float


def step_fit(twin, stepped, step_time, step):
    """K_VCO and its lag from the rising tank crossings of a run stepped by step (V) at step_time and
    of its twin without the step.

    The stepped run's crossings lead the twin's by the integral of the frequency step over the
    frequency, so a settled gain K with a share s behind a lag of time constant tau gives
    lead(t) = (K step / f) (t - t0 - delay - s tau (1 - exp(-(t - t0) / tau))).
    """
    twin, stepped = np.asarray(twin, float), np.asarray(stepped, float)
    count = min(len(twin), len(stepped))
    if count < 40:
        raise RunError(f"the oscillator step runs show {count} tank crossings")
    twin, stepped = twin[:count], stepped[:count]
    lead = twin - stepped
    if np.max(np.abs(lead)) > VCO_PERIOD / 4:
        raise RunError("the stepped run's crossings moved more than a quarter period from the twin's")
    if np.max(np.abs(lead[twin < step_time])) > 1e-15:
        raise RunError("the oscillator step runs differ before the step, so they are not twins")
    used = twin > step_time + STEP_SETTLE
    if np.count_nonzero(used) < 30:
        raise RunError("too few tank crossings after the step to fit its response")
    since, lead = twin[used] - step_time, lead[used]
    frequency = 1 / float(np.polyfit(np.arange(np.count_nonzero(used)), twin[used], 1)[0])

    best = None
    for time in STEP_LAG_TIMES:
        design = np.column_stack([since, np.ones_like(since), 1 - np.exp(-since / time)])
        found, *_ = np.linalg.lstsq(design, lead, rcond=None)
        error = float(np.sqrt(np.mean((lead - design @ found) ** 2)))
        if best is None or error < best[0]:
            best = (error, found, time)
    error, (rate, _, deficit), time = best
    if rate * step <= 0:
        raise RunError(f"a vctrl step of {step * 1e3:+.1f} mV moved the oscillator the wrong way")
    share = -deficit / (rate * time)
    if not -0.5 < share < 0.9:
        raise RunError(f"the oscillator step puts {share:.2f} of its gain behind a lag, which no first-order "
                       "lag describes")
    return rate * frequency / step, float(share), float(time), error


def tank_figures(columns, vdd, after):
    """Tank-to-buffer delay in the track phase and the tank's fundamental a side, from the sampling
    instants after `after` on."""
    time, tank = columns["time"], columns["tank"]
    rising = wrdata.crossings(time, tank, 0.0, rising=True)
    buffer = wrdata.crossings(time, columns["buffer"], 0.0, rising=True)
    instants = wrdata.crossings(time, columns["v(sample_clock)"], vdd / 2, rising=False)
    delays = [delay for instant in instants[instants > after] for delay in track_delays(rising, buffer, instant)]
    if len(delays) < 8:
        raise RunError(f"the oscillator step run shows {len(delays)} tank crossings in track phases")
    last = rising[rising > time[-1] - 8e-9]
    if len(last) < 8:
        raise RunError("the oscillator step run ends with too few tank crossings for its swing")
    period = float(np.polyfit(np.arange(len(last)), last, 1)[0])
    inside = (time >= last[0]) & (time <= last[-1])
    angle = 2 * np.pi * (time[inside] - last[0]) / period
    fundamental = 2 * np.trapezoid(tank[inside] * np.exp(-1j * angle), time[inside]) / (last[-1] - last[0])
    return float(np.median(delays)), float(abs(fundamental) / 2)


def oscillator_step(corner, band, vctrl, preroll):
    """The oscillator with its loads, and the SSPD behind its sampler buffer as in the loop, at band and
    vctrl from the pre-roll's state: a run with a STEP_VCTRL step at STEP_TIME and its twin without it.
    The twin also gives the tank-to-buffer delay from the real tank."""
    vdd = corner.vdd
    lines = initial_conditions(preset_oscillator(preroll))
    runs = {}
    for name, step in (("oscillator_twin", 0.0), ("oscillator_step", STEP_VCTRL)):
        parameters = {"vtest": vctrl, "step": step, "step_time": STEP_TIME, "stop": STEP_STOP,
                      **{f"band{bit}": vdd * (band >> bit & 1) for bit in range(4)}}
        run = simulate(corner, "oscillator_step", parameters, lines, coil=True, tag=name)
        waves = run.folder / f"{name}_waves.txt"
        if not (run.folder / "oscillator_step_waves.txt").is_file():
            raise RunError(f"{name} wrote no waveforms")
        (run.folder / "oscillator_step_waves.txt").replace(waves)
        runs[name] = (read_columns(waves, ["time", "tank", "buffer", "v(sample_clock)"]), run.cpu)
    (twin, twin_cpu), (stepped, step_cpu) = runs["oscillator_twin"], runs["oscillator_step"]
    crossings = [wrdata.crossings(columns["time"], columns["tank"], 0.0, rising=True) for columns in (twin, stepped)]
    kvco, share, time, error = step_fit(*crossings, STEP_TIME, STEP_VCTRL)
    delay, amplitude = tank_figures(twin, vdd, STEP_TIME - 5e-9)
    return OscillatorStep(vctrl, float(kvco), share, time, error, delay, amplitude, twin_cpu + step_cpu)


def preset_oscillator(state):
    """The nets of the oscillator pre-roll's state, which the step deck holds under the same names."""
    found = {name: value for name, value in state.items()
             if name in OSCILLATOR_NETS or name.split(".")[0] in OSCILLATOR_INSTANCES}
    if not any(name.startswith("xvco.") for name in found):
        raise RunError("the oscillator's pre-roll state holds no net of vco_core")
    return found


# DIVIDER CHAIN

@dataclass
class Divider:
    cml_delay: float            # s, input rising crossing to the I latch's crossing
    converter_delay: float      # s, I latch crossing to clock_1g6 through vdd/2
    stage_delays: list          # s, stage 0 from the clock edge, stage k from the fall of stage k - 1
    retime_delay: float         # s, clock_1g6 rising to divided rising
    cpu: float


def preceding(events, at):
    """The last event before each time in at."""
    index = np.searchsorted(events, at) - 1
    if np.any(index < 0):
        raise RunError("an edge has no earlier event to measure from")
    return events[index]


DIVIDER_COLUMNS = ["time", "input", "latch", "v(clock_1g6)", "v(divided)", *(f"v(state{k})" for k in range(4))]


def divider_delays(columns, vdd, settled=3e-9):
    """cml_delay, converter_delay, the four stage delays and retime_delay from the divider deck's
    waveforms, edges after settled only."""
    time, half = columns["time"], vdd / 2
    inputs = wrdata.crossings(time, columns["input"], 0.0, rising=True)
    latch = np.sort(np.concatenate([wrdata.crossings(time, columns["latch"], 0.0, rising=True),
                                    wrdata.crossings(time, columns["latch"], 0.0, rising=False)]))
    clock = wrdata.crossings(time, columns["v(clock_1g6)"], half, rising=True)
    clock_both = np.sort(np.concatenate([clock, wrdata.crossings(time, columns["v(clock_1g6)"], half, rising=False)]))
    divided = wrdata.crossings(time, columns["v(divided)"], half, rising=True)
    later = [events[events > settled] for events in (latch, clock_both, divided)]
    if len(later[0]) < 8 or len(later[1]) < 8 or len(later[2]) == 0:
        raise RunError("the divider chain did not run: too few latch, clock or divided edges")

    # RIPPLE
    # Stage 0 toggles on every clock edge and each later stage on the fall of the stage before it,
    # which can come more than a clock period after the edge that started the ripple.
    stages = []
    causes = clock
    for stage in range(4):
        name = f"v(state{stage})"
        falls = wrdata.crossings(time, columns[name], half, rising=False)
        toggles = np.sort(np.concatenate([wrdata.crossings(time, columns[name], half, rising=True), falls]))
        toggles = toggles[toggles > settled]
        if len(toggles) == 0:
            raise RunError(f"stage {stage} of the TSPC divider did not toggle")
        stages.append(float(np.mean(toggles - preceding(causes, toggles))))
        causes = falls
    return (float(np.mean(later[0] - preceding(inputs, later[0]))),
            float(np.mean(later[1] - preceding(latch, later[1]))),
            stages,
            float(np.mean(later[2] - preceding(clock, later[2]))))


def divider(corner, bias):
    run = simulate(corner, "divider", None, current_sources(bias, ("div", "c2c")))
    columns = read_columns(run.folder / "divider_waves.txt", DIVIDER_COLUMNS)
    return Divider(*divider_delays(columns, corner.vdd), cpu=run.cpu)
