import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import lockmeter

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# FREQUENCY PLAN
REFERENCE_PERIOD = 10e-9
DIVIDE_RATIO = 32
TARGET_FREQUENCY = DIVIDE_RATIO / REFERENCE_PERIOD
VCO_PERIOD = 1 / TARGET_FREQUENCY
# The varactor with rfmode=1 needs 5 ps at -40 C, a little finer than 50 steps a cycle.
STEP = 5e-12
REFERENCE_EDGE = 200e-12            # ref_in from the board, through 50 ohm

# The oscillator's halves are equal, and so are the divider's latches, so a run from the operating
# point needs a push to start each. A node held by .ic during the operating point and released at
# time zero gives it. Values are ngspice expressions of the corner's vdd.
KICK = [("xvco.base_p", "0.80"), ("div_i_p", "vdd-0.1"), ("div_i_n", "vdd-0.3"),
        ("div_q_p", "vdd-0.1"), ("div_q_n", "vdd-0.3")]

# Every block of the loop, as the top level places them.
CELLS = ("bias", "vco_core", "sampler_buffer", "sspd", "loop_filter", "cml_divider", "cml_to_cmos",
         "tspc_divider", "ref_buffer", "pfd", "discriminator", "fll_pump", "lol_flop", "output_buffer")

TOP_PORTS = ("vdd 0 ref_in band3 band2 band1 band0 bias_enable sspd_enable fll_enable precharge gate "
             "lol_clear activity_clear out_enable clk_out_p clk_out_n lol activity divided "
             "state3 state2 state1 state0 vctrl")

# Probed nets: the column names that lockmeter takes, and where they are in the deck.
PROBES = {
    "v(sample_clock)": "v(xpll.sample_clock)",
    "v(sb_p)": "v(xpll.sb_p)",
    "v(sb_n)": "v(xpll.sb_n)",
    "v(divided)": "v(divided)",
    "v(up_out)": "v(xpll.up_out)",
    "v(dn_out)": "v(xpll.dn_out)",
    "v(pfd_reference)": "v(xpll.pfd_reference)",
    "v(vctrl)": "v(vctrl)",
    "v(sspd_enable)": "v(sspd_enable)",
    "v(clk_out_p)": "v(clk_out_p)",
    "v(clk_out_n)": "v(clk_out_n)",
    "i(vdd)": "i(vdd)",
}


class RunError(Exception):
    pass


# BENCH SCRIPTS

def log(text):
    print(text, file=sys.stderr, flush=True)


def report(figures):
    """Print figures as signoff reads them, one "name = value" a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def bench(name, main):
    """Run a bench's main; a run or measurement error ends it with status 2 and its reason."""
    try:
        sys.exit(main())
    except (RunError, lockmeter.LockmeterError) as error:
        log(f"{name}: {error}")
        sys.exit(2)


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise RunError(f"{missing.args[0]} is not set, so this is not a signoff run") from None


# RUNNING NGSPICE

ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|simulation\(s\) aborted.*"
                   r"|doAnalyses: .*|Unable to open .*|.*no such vector.*|.*mismatched XSPICE.*")


def ngspice(deck, folder, name):
    """Run one deck in folder; return its log, or raise with the first error that ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise RunError(f"ngspice failed on {folder / name}.sp: "
                       f"{found.group(0).strip() if found else f'exit code {done.returncode}'}")
    return text


def cpu_seconds(log):
    """CPU time of the transient analyses in a log (ngspice's rusage)."""
    found = [float(value) for value in re.findall(r"(?im)^\s*Transient (?:analysis )?time\s*=\s*([\d.eE+-]+)", log)]
    if not found:
        raise RunError("the log holds no transient time (rusage trantime)")
    return sum(found)


def waveforms(path, names):
    """The named deck vectors of a wrdata file, keyed by lockmeter's column names where they have one."""
    columns = lockmeter.read_waveforms(path, list(names))
    by_deck = {deck.lower(): column for column, deck in PROBES.items()}
    return {by_deck.get(name, name): values for name, values in columns.items()}


# THE DECK

def reference_source(vdd, edges, stop):
    """A PWL of ref_in that rises at each of edges and falls half a period later, with board edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (fall, vdd), (fall + REFERENCE_EDGE, 0.0)]
    points.append((stop, 0.0))
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points if time <= stop)
    return f"vref ref_source 0 pwl({text})"


def static(name, high):
    """A control held through 2 kOhm, about the output resistance of a small standard cell."""
    return f"r{name} {name} {'high' if high else '0'} 2k"


def stepped(name, when, vdd):
    """A control that a kit buffer raises at the time when."""
    return (f"v{name}_source {name}_source 0 pwl(0 0 {when:.6e} 0 {when + 50e-12:.6e} {vdd})\n"
            f"x{name} {name} {name}_source vlogic 0 sg13g2_buf_1")


def band_bits(band):
    if not 0 <= band <= 15:
        raise RunError(f"band {band} is outside 0 to 15")
    return [static(f"band{bit}", band >> bit & 1) for bit in range(4)]


def harness(corner, band, edges, stop, logic, release=None, sspd_on=None):
    """Supplies, reference, controls, the logic or its preset state, the PLL and its loads.

    logic: the hand-over RTL runs in Icarus and its helper request rises at release. Without it the
    state is preset: fll_enable and sspd_enable rise at release and sspd_on, and the flops are cleared
    while the reference is low, as the logic does.
    """
    vdd = corner.vdd
    lines = [
        "* SUPPLIES",
        f"vdd vdd 0 {vdd}",
        f"vlogic vlogic 0 {vdd}",
        f"vhigh high 0 {vdd}",
        "",
        "* REFERENCE",
        reference_source(vdd, edges, stop),
        "rref ref_source ref_in 50",
        "",
        "* PRESET CODES",
        *band_bits(band),
        static("bias_enable", True),
        static("precharge", False),
        static("gate", True),
        static("out_enable", True),
        "",
    ]
    never = stop * 2
    if logic:
        lines += [
            "* LOGIC",
            f"vreset_source reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2.5n 0 2.55n {vdd})",
            "xreset reset_n reset_source vlogic 0 sg13g2_buf_1",
            stepped("helper_request", release if release is not None else never, vdd),
            "xlogic vlogic 0 ref_in reset_n activity lol helper_request fll_enable sspd_enable "
            "activity_clear lol_clear handover_logic",
        ]
    else:
        lines += [
            "* PRESET STATE",
            stepped("fll_enable", release if release is not None else never, vdd),
            stepped("sspd_enable", sspd_on if sspd_on is not None else never, vdd),
            "xclear_a activity_clear ref_in vlogic 0 sg13g2_inv_1",
            "xclear_l lol_clear ref_in vlogic 0 sg13g2_inv_1",
        ]
    lines += [
        "",
        "* PLL",
        f"xpll {TOP_PORTS} pll_analog",
        "",
        "* LOADS",
        "cphy_p clk_out_p 0 200f",
        "cphy_n clk_out_n 0 200f",
        "xread_divided divided_read divided vlogic 0 sg13g2_buf_2",
    ]
    return lines


def deck(corner, title, body, control, top=(), logic=False, initial=()):
    """A whole deck: the corner's header and cells, the coil, any top level, the body and its control."""
    includes = [corner.header, corner.netlist, STANDARD_CELLS, ROOT / "spice/coil.spice", *top]
    if logic:
        # ngspice does not expand $ROOT in an included file, so the run gets its own copy.
        copy = corner.folder / "logic.inc"
        copy.write_text((ROOT / "bench/logic.inc").read_text().replace("$ROOT", str(ROOT)))
        includes.append(copy)
    lines = [f"* {title}", *(f'.include "{path}"' for path in includes), "", *body, ""]
    if initial:
        lines.append(".ic " + " ".join(f"{node}={{{value}}}" if isinstance(value, str) else f"{node}={value:.6g}"
                                       for node, value in initial))
    # XSPICE would cut trtol to 1 for the whole circuit, doubling the time points, and the logic
    # only samples at clock edges, so the analog default stands. A 1 TOhm shunt on every node (1 pA)
    # lets the operating point of the whole loop converge where gmin and source stepping failed.
    lines += [".options method=trap rshunt=1e12", ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale",
              "set wr_vecnames", *control, ".endc", ".end", ""]
    text = "\n".join(lines).replace("$ROOT", str(ROOT))
    return text


def transient(stop, data, probes, start=0.0):
    """Control lines of one transient at the frequency step, writing probes to data.

    Only the probes are saved. A whole loop with every vector kept grows to 5 GB over 1.2 us, and
    several such runs at once exhaust the machine's memory.
    """
    return [f"save {' '.join(probes)}",
            f"tran {STEP:.4e} {stop:.6e} {start:.6e} {STEP:.4e}",
            f"wrdata {data} {' '.join(probes)}",
            "rusage trantime"]


# ALIGNMENT

def sampling_instants(columns, vdd):
    return lockmeter.crossings(columns["time"], columns["v(sample_clock)"], vdd / 2, rising=False)


def rising_edges(columns, name, vdd):
    return lockmeter.crossings(columns["time"], columns[name], vdd / 2, rising=True)


def oscillator_crossings(columns):
    difference = columns["v(sb_p)"] - columns["v(sb_n)"]
    return lockmeter.crossings(columns["time"], difference, 0.0, rising=True)


def frequency(crossings, start, stop):
    """Mean frequency of rising crossings between start and stop, from a line fitted to their times."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < 20:
        raise RunError(f"{len(inside)} oscillator crossings between {start:g} and {stop:g} s, 20 are needed")
    slope = np.polyfit(np.arange(len(inside)), inside, 1)[0]
    return 1 / slope


def alignment(columns, vdd, edges, offset):
    """The start of the next reference edge, such that the oscillator crosses offset seconds after the
    sampling instant on the right lock point: the crossing whose divided edge meets pfd_reference.

    The open-loop run, whose source edges started at edges, gives the delays from ref_in to the sampling
    instant and to pfd_reference, the oscillator's crossings and the divided edges. Returns (edge start,
    residual), the residual being the PFD error (divided after pfd_reference is positive) once the
    sampler sits on its crossing.
    """
    last_edge = edges[-1]
    time = columns["time"]
    reference = lockmeter.crossings(time, columns["v(ref_in)"], vdd / 2, rising=True)
    instants = sampling_instants(columns, vdd)
    pfd = rising_edges(columns, "v(pfd_reference)", vdd)
    edge = reference[-1] if len(reference) else None
    if edge is None or not np.any(instants > edge) or not np.any(pfd > edge):
        raise RunError("the open-loop run shows no sampling instant and pfd_reference edge after its last reference edge")
    to_sample = instants[instants > edge][0] - edge
    to_pfd = pfd[pfd > edge][0] - edge
    lag = edge - last_edge                  # source start to the ref_in crossing

    crossings = oscillator_crossings(columns)
    divided = rising_edges(columns, "v(divided)", vdd)
    if len(divided) == 0 or len(crossings) == 0:
        raise RunError("the open-loop run shows no divided edge or no oscillator crossing")
    period = 1 / frequency(crossings, crossings[-1] - 8e-9, crossings[-1])

    # Extrapolate the crossings at the measured period to the one that puts pfd_reference on a
    # divided edge, then step whole reference periods until the edge falls after the last one's fall.
    wanted = divided[-1] - to_pfd + to_sample
    crossing = crossings[-1] + round((wanted - crossings[-1]) / period) * period
    residual = wanted - crossing
    while crossing - to_sample - offset - lag < last_edge + REFERENCE_PERIOD / 2 + 2 * REFERENCE_EDGE:
        crossing += DIVIDE_RATIO * period
    return crossing - to_sample - offset - lag, residual


# THE TOP LEVEL, TAKEN APART

def instances(path=ROOT / "spice/pll_analog.spice"):
    """The instance lines of the top level, continuation lines joined, keyed by instance name."""
    text = Path(path).read_text().replace("\n+", " ")
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "x":
            found[words[0].lower()] = line.strip()
    if not found:
        raise RunError(f"{path} holds no instance")
    return found


def top_level(folder, replace):
    """A copy of the top level in folder with some instances replaced by other lines; returns its path."""
    text = (ROOT / "spice/pll_analog.spice").read_text().replace("\n+", " ")
    lines = []
    for line in text.split("\n"):
        name = line.split()[0].lower() if line.split() else ""
        if name in replace:
            lines.append(replace.pop(name))
        else:
            lines.append(line)
    if replace:
        raise RunError(f"the top level has no instance {', '.join(replace)}")
    path = folder / "pll_analog_swapped.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def oscillator_with_loads(more=()):
    """The oscillator, its three tank loads, the loop filter, the bias and the reference buffer, whose
    sample clock refreshes the sampler buffers' switched-capacitor tails, as top-level lines."""
    parts = instances()
    keep = ["xcoil", "xvco", "xsb", "xsbr", "xout", "xbias", "xlf", "xref", "xw_tank_p", "xw_tank_n", "xw_vctrl",
            "xw_sample", "xw_pfdref", *more]
    missing = [name for name in keep if name not in parts]
    if missing:
        raise RunError(f"the top level lost {', '.join(missing)}")
    return [parts[name].replace(" vss ", " 0 ") for name in keep]


# TUNING

@dataclass
class Tank:
    frequency: float
    amplitude: float            # peak a side about its mean, V
    slope: float                # differential slope at the rising crossing, V/s


def bench_controls(corner, band, loaded, stop):
    vdd = corner.vdd
    return [
        f"vdd vdd 0 {vdd}",
        f"vlogic vlogic 0 {vdd}",
        f"vhigh high 0 {vdd}",
        *band_bits(band),
        static("bias_enable", True),
        static("out_enable", True),
        static("gate", True),
        static("precharge", False),
        "cphy_p clk_out_p 0 200f",
        "cphy_n clk_out_n 0 200f",
        reference_source(vdd, reference_edges(2e-9, stop), stop),
        "rref ref_source ref_in 50",
        *(f"xdiode_{net} {net} {net} 0 0 sg13_lv_nmos w=4u l=1u" for net in loaded),
    ]


def oscillator_run(corner, band, vctrl, name, stop, more=(), probes=("v(tank_p)", "v(tank_n)")):
    """The tank with its real loads at a band and a held vctrl, and any more top-level instances."""
    blocks = oscillator_with_loads(more)

    # Bias outputs that no block here takes go into diodes, as their blocks would take them.
    loaded = [net for net in ("ibias_sspd", "ibias_div", "ibias_c2c", "ibias_ref", "ibias_fll")
              if sum(net in line.split() for line in blocks) == 1]
    # vctrl is set through 1 MOhm, so the loop filter alone carries the varactors' ripple, as in the loop.
    body = [*bench_controls(corner, band, loaded, stop), f"vctrl_source vctrl_source 0 {vctrl:.6f}",
            "rctrl vctrl_source vctrl 1meg", *blocks]
    data = f"{name}.txt"
    control = transient(stop, data, probes)
    initial = [(f"v({node})", value) for node, value in KICK if node.startswith("xvco.") or "xdiv" in more]
    ngspice(deck(corner, f"oscillator, band {band}, vctrl {vctrl:.4f} V", body, control, initial=initial),
            corner.folder, name)
    return lockmeter.read_waveforms(corner.folder / data, list(probes))


def tank(corner, band, vctrl, name, stop=30e-9):
    """Frequency, amplitude and crossing slope of the tank over the last 10 ns.

    The sampler buffers' tails take about 150 ns to start, and the frequency falls by about 0.15 % as
    they do. A 30 ns run serves the band search, and the loop trims vctrl from longer runs."""
    columns = oscillator_run(corner, band, vctrl, name, stop)
    time, difference = columns["time"], columns["v(tank_p)"] - columns["v(tank_n)"]
    crossings = lockmeter.crossings(time, difference, 0.0, rising=True)
    found = frequency(crossings, stop - 10e-9, stop)
    inside = time >= stop - 10e-9
    side = columns["v(tank_p)"][inside]
    slope = np.gradient(difference, time)
    at = np.interp(crossings[crossings >= stop - 10e-9], time, slope)
    return Tank(found, float((side.max() - side.min()) / 2), float(np.mean(at)))


def divider_delay(corner, band, vctrl, name="divider_fit", stop=190e-9):
    """Delay from a rising tank crossing to the divided rising edge, modulo one oscillator period,
    and the divided edge's 10 to 90 % rise time."""
    more = ["xdiv", "xc2c", "xtspc", "xw_sbr_p", "xw_sbr_n", "xw_div_q_p", "xw_div_q_n", "xw_divided"]
    columns = oscillator_run(corner, band, vctrl, name, stop, more, ("v(tank_p)", "v(tank_n)", "v(divided)"))
    time, difference = columns["time"], columns["v(tank_p)"] - columns["v(tank_n)"]
    crossings = lockmeter.crossings(time, difference, 0.0, rising=True)
    edges = lockmeter.crossings(time, columns["v(divided)"], corner.vdd / 2, rising=True)
    edges = edges[edges >= stop - 25e-9]
    if len(edges) < 2 or len(crossings) < 40:
        raise RunError("the divider fit shows too few divided edges or tank crossings")
    period = 1 / frequency(crossings, stop - 10e-9, stop)
    before = crossings[np.searchsorted(crossings, edges) - 1]
    delay = float(np.mean(np.mod(edges - before, period)))
    low = lockmeter.crossings(time, columns["v(divided)"], 0.1 * corner.vdd, rising=True)
    high = lockmeter.crossings(time, columns["v(divided)"], 0.9 * corner.vdd, rising=True)
    rise = float(np.median(high[np.searchsorted(high, edges)] - low[np.searchsorted(low, edges) - 1]))
    return delay, rise


def tune(corner, log):
    """The band whose frequency at vdd/2 is nearest 3.2 GHz, its vctrl for 3.2 GHz and its gain."""
    mid = corner.vdd / 2
    measured = {}

    def at(band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in measured:
            measured[key] = tank(corner, band, vctrl, f"tune_{len(measured)}").frequency
            log(f"tune band {band} vctrl {vctrl:.4f} V: {measured[key] / 1e9:.5f} GHz")
        return measured[key]

    # Binary search on the band code, then the nearer of the two neighbours.
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, mid) < TARGET_FREQUENCY:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda code: abs(at(code, mid) - TARGET_FREQUENCY))

    # Secant on vctrl, a bounded number of steps.
    step = 0.1
    gain = (at(band, mid + step) - at(band, mid - step)) / (2 * step)
    if gain <= 0:
        raise RunError(f"K_VCO of band {band} is {gain / 1e6:.1f} MHz/V, not positive")
    vctrl = mid
    for _ in range(4):
        error = at(band, vctrl) - TARGET_FREQUENCY
        if abs(error) < 50e-6 * TARGET_FREQUENCY:
            break
        vctrl -= error / gain
    if not 0.3 <= vctrl <= corner.vdd - 0.3:
        raise RunError(f"3.2 GHz needs vctrl {vctrl:.3f} V in band {band}, outside the usable range")
    return band, vctrl, gain


# THE CLOSED LOOP

PREROLL = 150e-9                     # bias, sampler buffer tails and the varactors' mean charge settle
FILTER_NODE = "zero"                 # the loop filter's node between R and C1
OPEN_LOOP_PROBES = ("v(ref_in)", "v(xpll.sample_clock)", "v(xpll.pfd_reference)", "v(divided)",
                    "v(xpll.sb_p)", "v(xpll.sb_n)", "v(vctrl)")


def reference_edges(start, stop):
    return list(np.arange(start, stop, REFERENCE_PERIOD))


@dataclass
class Loop:
    """One closed-loop set-up: corner, preset band and vctrl, the top level and who drives the enables."""
    corner: Corner
    band: int
    vctrl: float
    logic: bool = True
    top: tuple = (ROOT / "spice/pll_analog.spice",)
    kick: tuple = tuple(KICK)

    def initial(self):
        """Loop filter charged to vctrl, and the push that starts the oscillator."""
        return [("v(vctrl)", self.vctrl), (f"v(xpll.xlf.{FILTER_NODE})", self.vctrl),
                *((f"v(xpll.{node})", value) for node, value in self.kick)]

    def run(self, title, name, edges, stop, probes, release=None, sspd_on=None):
        body = harness(self.corner, self.band, edges, stop, self.logic, release=release, sspd_on=sspd_on)
        data = f"{name}.txt"
        text = deck(self.corner, title, body, transient(stop, data, probes), top=self.top, logic=self.logic,
                    initial=self.initial())
        log = ngspice(text, self.corner.folder, name)
        return self.corner.folder / data, cpu_seconds(log)

    def open(self, name, preroll=PREROLL):
        """Both pumps off through the pre-roll: the times that alignment needs."""
        edges = reference_edges(2e-9, preroll)
        data, cpu = self.run(f"open loop, band {self.band}", name, edges, edges[-1] + 3e-9, OPEN_LOOP_PROBES)
        return waveforms(data, OPEN_LOOP_PROBES), edges, cpu

    def closed(self, edges, later, stop, name, probes, sspd_on=None):
        """The pre-roll's reference edges, then the later ones, from the first of which the loop runs.

        Through the open pre-roll the divider's phase is arbitrary, so the PFD holds a pulse of up to a
        reference period into the first aligned edge, and the last pre-roll falling edge can come within
        that pulse. The helper is released 2 ns after the first aligned edge, once the PFD has reset, so
        the pulse moves no charge. The logic then enables the helper at the next falling edge.
        """
        release = later[0] + 2e-9
        data, cpu = self.run(f"closed loop, band {self.band}", name, list(edges) + list(later), stop, probes,
                             release=release, sspd_on=sspd_on)
        return data, cpu

    def settle_frequency(self, gain, log, tries=3):
        """Open-loop runs over the pre-roll that trim vctrl until the oscillator of the whole loop is
        within 100 ppm of 3.2 GHz; returns the last run, which alignment reads."""
        for attempt in range(tries):
            columns, edges, cpu = self.open(f"open_{attempt}")
            found = open_frequency(columns)
            log(f"open loop {attempt}: vctrl {self.vctrl:.4f} V gives {found / 1e9:.6f} GHz ({cpu:.0f} s)")
            if abs(found - TARGET_FREQUENCY) < 100e-6 * TARGET_FREQUENCY:
                return columns, edges
            self.vctrl -= (found - TARGET_FREQUENCY) / gain
        raise RunError(f"the open loop stays {found / TARGET_FREQUENCY - 1:+.2e} off 3.2 GHz after {tries} trims")


def open_frequency(columns):
    """Oscillator frequency over the last 30 ns of an open-loop run. The tank's amplitude and the
    varactors' mean charge settle over the first 100 ns, and the frequency with them."""
    crossings = oscillator_crossings(columns)
    if len(crossings) == 0:
        raise RunError("the oscillator did not start in the open loop")
    return frequency(crossings, crossings[-1] - 30e-9, crossings[-1])


def pfd_residual(columns, vdd, start, end=np.inf):
    """Mean of divided minus pfd_reference rising edges between start and end, each paired with the nearest."""
    pfd = rising_edges(columns, "v(pfd_reference)", vdd)
    divided = rising_edges(columns, "v(divided)", vdd)
    pfd = pfd[(pfd >= start) & (pfd <= end)]
    if len(pfd) == 0 or len(divided) == 0:
        raise RunError("no pfd_reference or divided edge in the window")
    nearest = divided[np.clip(np.searchsorted(divided, pfd), 0, len(divided) - 1)]
    before = divided[np.clip(np.searchsorted(divided, pfd) - 1, 0, len(divided) - 1)]
    nearest = np.where(np.abs(before - pfd) < np.abs(nearest - pfd), before, nearest)
    return float(np.mean(nearest - pfd))


def swing(columns, start):
    """Differential peak swing of the output buffer after start."""
    inside = columns["time"] >= start
    difference = columns["v(clk_out_p)"][inside] - columns["v(clk_out_n)"][inside]
    if len(difference) < 2:
        raise RunError("no output samples in the window")
    return float((difference.max() - difference.min()) / 2)
