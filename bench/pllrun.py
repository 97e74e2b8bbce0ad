import contextvars
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import identify
import lockmeter
import wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_model   # noqa: E402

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
    except (RunError, lockmeter.LockmeterError, identify.IdentifyError) as error:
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
    """Run one deck in folder; return its log, or raise with the first error that ngspice printed.

    Every run's CPU time (user and system) goes into LEDGER and the bench's log. Runs may go
    concurrently from a pool, so each run's CPU is read from its own process, not from the children
    of this one.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    niceness = NICENESS.get()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    LEDGER.append((name, cpu))
    if ACCOUNT.get() is not None:
        ACCOUNT.get().append(cpu)
    print(f"run {folder / name}.sp: {cpu:.1f} s CPU", file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if process.returncode != 0 or found:
        raise RunError(f"ngspice failed on {folder / name}.sp: "
                       f"{found.group(0).strip() if found else f'exit code {process.returncode}'}")
    return text


LEDGER = []                             # (run name, CPU seconds) of every ngspice run of this process

# PRIORITY
# On a machine that runs several benches at once, runs with slack yield the cores to the runs that set
# a bench's end: a run started inside in_background gets a niceness this much above its bench's.
BACKGROUND_NICENESS = 10
NICENESS = contextvars.ContextVar("niceness", default=0)


def in_background(call, niceness=BACKGROUND_NICENESS):
    """call(), with every ngspice run that it starts, in parallel too, at the niceness given."""
    token = NICENESS.set(niceness)
    try:
        return call()
    finally:
        NICENESS.reset(token)


def cpu_total():
    """CPU seconds of every ngspice run so far."""
    return sum(cpu for _, cpu in LEDGER)


# A call's own runs, in parallel too, apart from the runs that other threads make meanwhile.
ACCOUNT = contextvars.ContextVar("account", default=None)


def accounted(call):
    """call()'s result and the CPU seconds of every ngspice run that it started."""
    runs = []
    token = ACCOUNT.set(runs)
    try:
        return call(), sum(runs)
    finally:
        ACCOUNT.reset(token)


def children_cpu():
    """CPU seconds of every child process so far, ngspice and Icarus alike, whoever started it."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# PREPARATION IN PARALLEL

# A machine shared by several benches may hold each to fewer processes through PLL_WORKERS.
WORKERS = int(os.environ.get("PLL_WORKERS", "3"))


def parallel(*calls):
    """Run independent calls, each of them single-threaded ngspice runs, at most WORKERS at a time;
    returns their results in order and raises the first failure."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(contextvars.copy_context().run, call) for call in calls]
        return [future.result() for future in futures]


def waveforms(path, names):
    """The named deck vectors of a wrdata file, keyed by lockmeter's column names where they have one."""
    columns = wrdata.read(path, list(names), RunError)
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
            # Inverters on ref_in send ref_in to NaN in the operating point of the whole loop, so
            # the clears follow the board's source instead, which leaves out two gate loads.
            "xclear_a activity_clear ref_source vlogic 0 sg13g2_inv_1",
            "xclear_l lol_clear ref_source vlogic 0 sg13g2_inv_1",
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


def top_level(folder, replace, stem="pll_analog_swapped"):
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
    path = folder / f"{stem}.spice"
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


# SLOW NODES

# The sampler buffers' switched-capacitor reference takes 300 to 500 ns to settle, longer than any
# pre-roll, and the tank's load and the divider's clock follow its tail current. A quiet run of the
# blocks around it, without the oscillator, so that its steps follow the 100 MHz clock alone, measures
# the settled values. Every later run of the bench starts from them through .ic. The current-source
# loads' common-mode gate is one of them: left to the operating point, the whole loop's finds no start.
SLOW_NODES = tuple(f"{buffer}.{node}" for buffer in ("xsb", "xsbr")
                   for node in ("sc_node", "comp", "copy_gate", "tail_gate", "ota_out", "gate_bias", "load_gate")
                   ) + ("vmid", "vcm")
QUIET_TIME = 600e-9
QUIET_STEP = 50e-12
QUIET_BLOCKS = ("xcoil", "xsb", "xsbr", "xsspd", "xout", "xbias", "xlf", "xref", "xw_tank_p", "xw_tank_n", "xw_vctrl",
                "xw_sample", "xw_pfdref", "xw_sb_p", "xw_sb_n", "xw_sbr_p", "xw_sbr_n", "xw_vmid", "xw_vcm")
SETTLED = 1e-3                      # V, largest move of a slow node over the last 100 ns


def slow_nodes(corner, name="quiet"):
    """Settled values of SLOW_NODES at the corner, keyed by their names in the top level."""
    parts = instances()
    missing = [block for block in QUIET_BLOCKS if block not in parts]
    if missing:
        raise RunError(f"the top level lost {', '.join(missing)}")
    blocks = [parts[block].replace(" vss ", " 0 ") for block in QUIET_BLOCKS]
    loaded = [net for net in ("ibias_vco", "ibias_div", "ibias_c2c", "ibias_fll")
              if sum(net in line.split() for line in blocks) == 1]
    body = [*bench_controls(corner, 0, loaded, QUIET_TIME), static("sspd_enable", False),
            f"vctrl_source vctrl_source 0 {corner.vdd / 2:.6f}", "rctrl vctrl_source vctrl 1meg", *blocks]
    probes = [f"v({node})" for node in SLOW_NODES]
    data = f"{name}.txt"
    control = [f"save {' '.join(probes)}", f"tran 1e-9 {QUIET_TIME:.6e} 0 {QUIET_STEP:.4e}",
               f"wrdata {data} {' '.join(probes)}", "rusage trantime"]
    text = deck(corner, "quiet run of the sub-sampling path and its bias", body, control)
    # Output on the 1 ns grid alone; the solver still steps at every clock edge.
    text = text.replace(".options method=trap", ".options method=trap interp")
    ngspice(text, corner.folder, name)
    columns = wrdata.read(corner.folder / data, probes, RunError)
    time = columns["time"]
    last = time >= QUIET_TIME - REFERENCE_PERIOD
    earlier = (time >= QUIET_TIME - 100e-9 - REFERENCE_PERIOD) & (time < QUIET_TIME - 100e-9)
    values = {}
    for node, probe in zip(SLOW_NODES, probes):
        values[node] = float(np.mean(columns[probe][last]))
        moved = values[node] - float(np.mean(columns[probe][earlier]))
        if abs(moved) > SETTLED:
            raise RunError(f"{node} still moves {moved * 1e3:.1f} mV over the last 100 ns of the quiet run")
    return values


# TUNING

@dataclass
class Tank:
    frequency: float
    amplitude: float            # peak a side about its mean, V
    slope: float                # differential slope at the rising crossing, V/s
    vctrl: float                # mean over the window, V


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


STIFF_AMMETER = "vctrl_ammeter"           # a 0 V source in the stiff vctrl feed, an ammeter only


def oscillator_run(corner, band, vctrl, name, stop, presets, more=(), probes=("v(tank_p)", "v(tank_n)"),
                   stiff=False):
    """The tank with its real loads at a band and a held vctrl, and any more top-level instances.

    With stiff, vctrl is driven by its source directly through STIFF_AMMETER, a 0 V source that reads the
    current into vctrl as i(vctrl_ammeter).
    """
    blocks = oscillator_with_loads(more)

    # Bias outputs that no block here takes go into diodes, as their blocks would take them.
    loaded = [net for net in ("ibias_sspd", "ibias_div", "ibias_c2c", "ibias_ref", "ibias_fll")
              if sum(net in line.split() for line in blocks) == 1]
    # vctrl is set through 1 MOhm, so the loop filter alone carries the varactors' ripple, as in the loop,
    # or held stiff for a start test.
    feed = f"{STIFF_AMMETER} vctrl_source vctrl 0" if stiff else "rctrl vctrl_source vctrl 1meg"
    body = [*bench_controls(corner, band, loaded, stop), f"vctrl_source vctrl_source 0 {vctrl:.6f}",
            feed, *blocks]
    data = f"{name}.txt"
    control = transient(stop, data, probes)
    initial = [(f"v({node})", value) for node, value in KICK if node.startswith("xvco.") or "xdiv" in more]
    initial += [(f"v({node})", value) for node, value in presets.items()]
    ngspice(deck(corner, f"oscillator, band {band}, vctrl {vctrl:.4f} V", body, control, initial=initial),
            corner.folder, name)
    return wrdata.read(corner.folder / data, list(probes), RunError)


def tank(corner, band, vctrl, name, presets, stop=20e-9):
    """Frequency, amplitude, crossing slope and mean vctrl of the tank over the last 10 ns.

    The varactors lift vctrl by about 10 mV as the oscillator starts, and it falls back through the
    filter's resistor with about 20 ns, so the frequency goes with the vctrl measured beside it.
    """
    columns = oscillator_run(corner, band, vctrl, name, stop, presets, probes=("v(tank_p)", "v(tank_n)", "v(vctrl)"))
    time, difference = columns["time"], columns["v(tank_p)"] - columns["v(tank_n)"]
    crossings = lockmeter.crossings(time, difference, 0.0, rising=True)
    found = frequency(crossings, stop - 10e-9, stop)
    inside = time >= stop - 10e-9
    side = columns["v(tank_p)"][inside]
    slope = np.gradient(difference, time)
    at = np.interp(crossings[crossings >= stop - 10e-9], time, slope)
    return Tank(found, float((side.max() - side.min()) / 2), float(np.mean(at)),
                float(np.mean(columns["v(vctrl)"][inside])))


def divider_delay(corner, band, vctrl, presets, name="divider_fit", stop=60e-9):
    """Delay from a rising tank crossing to the divided rising edge, modulo one oscillator period,
    and the divided edge's 10 to 90 % rise time."""
    more = ["xdiv", "xc2c", "xtspc", "xw_sbr_p", "xw_sbr_n", "xw_div_q_p", "xw_div_q_n", "xw_divided"]
    columns = oscillator_run(corner, band, vctrl, name, stop, presets, more,
                             ("v(tank_p)", "v(tank_n)", "v(divided)"))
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


@dataclass
class Tuning:
    band: int
    vctrl: float                # V for 3.2 GHz
    gain: float                 # K_VCO, Hz/V
    tank: Tank                  # at the band and vdd/2


PROBE_BANDS = (3, 12)
GAIN_GUESS = 130e6                  # Hz/V, the plan's K_VCO, only to place the second vctrl


def band_for(frequencies, target=TARGET_FREQUENCY):
    """The code whose 1/f^2, a straight line in the code of a binary capacitor bank, meets the target."""
    (low, f_low), (high, f_high) = sorted(frequencies.items())
    per_code = (f_high ** -2 - f_low ** -2) / (high - low)
    if per_code == 0:
        raise RunError(f"bands {low} and {high} give the same frequency")
    code = low + (target ** -2 - f_low ** -2) / per_code
    return int(np.clip(round(code), 0, 15)), per_code


def tune(corner, log, presets):
    """The band whose frequency at vdd/2 is nearest 3.2 GHz, its vctrl for 3.2 GHz and its gain.

    Two bands give the line of 1/f^2 against the code. The band it picks is then measured at vdd/2 and,
    in parallel, at the vctrl that the plan's gain and the line put at 3.2 GHz, each frequency against
    the vctrl measured with it. The open loop trims vctrl further.
    """
    mid = corner.vdd / 2

    def name(band, vctrl):
        return f"tune_{band}_{round(vctrl * 1e4)}"

    # A point already run is not run again: a probe band can be the band picked.
    done = {}

    def measure(points):
        new = [point for point in dict.fromkeys(points) if name(*point) not in done]
        found = parallel(*(lambda band=band, vctrl=vctrl: tank(corner, band, vctrl, name(band, vctrl), presets)
                           for band, vctrl in new))
        for (band, vctrl), result in zip(new, found):
            done[name(band, vctrl)] = result
            log(f"tune band {band} vctrl {result.vctrl:.4f} V: {result.frequency / 1e9:.5f} GHz (run {name(band, vctrl)})")
        return [done[name(*point)] for point in points]

    low, high = measure([(code, mid) for code in PROBE_BANDS])
    band, per_code = band_for({code: found.frequency for code, found in zip(PROBE_BANDS, (low, high))})

    # The second vctrl lies where the plan's gain puts 3.2 GHz, at least 50 mV from vdd/2.
    def second_control(frequency):
        guess = mid - (frequency - TARGET_FREQUENCY) / GAIN_GUESS
        if abs(guess - mid) < 0.05:
            guess = mid + (0.05 if guess >= mid else -0.05)
        return float(np.clip(guess, 0.3, corner.vdd - 0.3))

    predicted = (low.frequency ** -2 + per_code * (band - PROBE_BANDS[0])) ** -0.5
    found, second = measure([(band, mid), (band, second_control(predicted))])

    # A band step is about f^3 / 2 of the change of 1/f^2, so past half of it a neighbour is nearer.
    step = abs(per_code) * found.frequency ** 3 / 2
    if abs(found.frequency - TARGET_FREQUENCY) > step / 2:
        towards = int(np.sign(TARGET_FREQUENCY - found.frequency) * np.sign(-per_code))
        neighbour = int(np.clip(band + towards, 0, 15))
        near = measure([(neighbour, mid)])[0]
        if abs(near.frequency - TARGET_FREQUENCY) < abs(found.frequency - TARGET_FREQUENCY):
            band, found = neighbour, near
            second = measure([(band, second_control(found.frequency))])[0]

    gain = (second.frequency - found.frequency) / (second.vctrl - found.vctrl)
    if gain <= 0:
        raise RunError(f"K_VCO of band {band} is {gain / 1e6:.1f} MHz/V, not positive")
    vctrl = found.vctrl - (found.frequency - TARGET_FREQUENCY) / gain
    if not 0.3 <= vctrl <= corner.vdd - 0.3:
        raise RunError(f"3.2 GHz needs vctrl {vctrl:.3f} V in band {band}, outside the usable range")
    log(f"band {band}, vctrl {vctrl:.4f} V, K_VCO {gain / 1e6:.1f} MHz/V")
    return Tuning(band, vctrl, gain, found)


# THE CLOSED LOOP

PREROLL = 50e-9                      # from the slow nodes: the oscillator starts and vctrl's ripple settles
FILTER_NODE = "zero"                 # the loop filter's node between R and C1
C1_PROBE = f"v(xpll.xlf.{FILTER_NODE})"
OPEN_LOOP_PROBES = ("v(ref_in)", "v(xpll.sample_clock)", "v(xpll.pfd_reference)", "v(divided)",
                    "v(xpll.sb_p)", "v(xpll.sb_n)", "v(vctrl)", C1_PROBE)
FREQUENCY_TOLERANCE = 100e-6         # of the open loop against 3.2 GHz, below which no trim runs
ACCEPTED_ERROR = 300e-6              # left after the trims


def reference_edges(start, stop):
    return list(np.arange(start, stop, REFERENCE_PERIOD))


def open_edges(preroll=PREROLL):
    """An open run's reference edges through the pre-roll, and its end 3 ns after the last."""
    edges = reference_edges(2e-9, preroll)
    return edges, edges[-1] + 3e-9


@dataclass
class Loop:
    """One closed-loop set-up: corner, preset band and vctrl, the top level and who drives the enables."""
    corner: Corner
    band: int
    vctrl: float
    logic: bool = True
    top: tuple = (ROOT / "spice/pll_analog.spice",)
    kick: tuple = tuple(KICK)
    presets: dict = field(default_factory=dict)

    def initial(self):
        """Loop filter charged to vctrl, the slow nodes, and the push that starts the oscillator."""
        return [("v(vctrl)", self.vctrl), (f"v(xpll.xlf.{FILTER_NODE})", self.vctrl),
                *((f"v(xpll.{node})", value) for node, value in self.presets.items()),
                *((f"v(xpll.{node})", value) for node, value in self.kick)]

    def run(self, title, name, edges, stop, probes, release=None, sspd_on=None):
        body = harness(self.corner, self.band, edges, stop, self.logic, release=release, sspd_on=sspd_on)
        data = f"{name}.txt"
        text = deck(self.corner, title, body, transient(stop, data, probes), top=self.top, logic=self.logic,
                    initial=self.initial())
        ngspice(text, self.corner.folder, name)
        return self.corner.folder / data

    def open(self, name, preroll=PREROLL):
        """Both pumps off through the pre-roll: the times that alignment needs."""
        edges, stop = open_edges(preroll)
        data = self.run(f"open loop, band {self.band}", name, edges, stop, OPEN_LOOP_PROBES)
        return waveforms(data, OPEN_LOOP_PROBES), edges

    def closed(self, edges, later, stop, name, probes, sspd_on=None):
        """The pre-roll's reference edges, then the later ones, from the first of which the loop runs.

        Through the open pre-roll the divider's phase is arbitrary, so the PFD holds a pulse of up to a
        reference period into the first aligned edge, and the last pre-roll falling edge can come within
        that pulse. The helper is released 2 ns after the first aligned edge, once the PFD has reset, so
        the pulse moves no charge. The logic then enables the helper at the next falling edge.
        """
        release = later[0] + 2e-9
        return self.run(f"closed loop, band {self.band}", name, list(edges) + list(later), stop, probes,
                        release=release, sspd_on=sspd_on)

    def settle_frequency(self, gain, log, shift=0.0, tolerance=FREQUENCY_TOLERANCE, accepted=ACCEPTED_ERROR,
                         correction=0.0):
        """One open-loop run over the pre-roll, and a trim of vctrl if the oscillator of the whole loop
        would run further than tolerance from 3.2 GHz; returns the last run, which alignment reads.

        Each run's estimate is its frequency once vctrl reaches C1, taken there by gain (Hz/V), plus
        correction, what that estimate misses of the closed run's free cycles (Hz). shift is the known
        difference between the whole loop's vctrl at 3.2 GHz and the tuning's, V. A trim that leaves more
        than accepted is followed by one more, on the gain between the two runs. The estimate without
        correction is kept in self.estimate, and its error with it, which the helper must then pull in,
        in self.frequency_error (Hz, fast positive).
        """
        self.vctrl += shift
        previous = None
        for attempt in range(3):
            self.aligned = f"open_{attempt}"
            columns, edges = self.open(self.aligned)
            found, vctrl = open_frequency(columns)
            held = settled_control(columns)
            self.estimate = found + gain * (held - vctrl)
            self.frequency_error = self.estimate + correction - TARGET_FREQUENCY
            log(f"open loop {attempt}: preset {self.vctrl:.4f} V, {found / 1e9:.6f} GHz at vctrl {vctrl:.4f} V, "
                f"{self.estimate / 1e9:.6f} GHz once vctrl reaches C1 at {held:.4f} V, "
                f"{self.frequency_error / TARGET_FREQUENCY * 1e6:+.1f} ppm over the free cycles (run {self.aligned})")
            error = abs(self.frequency_error) / TARGET_FREQUENCY
            if error < tolerance or (attempt == 1 and error <= accepted) or attempt == 2:
                break
            # A trim after two runs goes by the gain that they show, where the first was wrong.
            step = gain
            if previous is not None and held != previous[1]:
                measured = (self.estimate - previous[0]) / (held - previous[1])
                if measured > 0:
                    step = measured
            previous = (self.estimate, held)
            self.vctrl -= self.frequency_error / step
        if abs(self.frequency_error) > ACCEPTED_ERROR * TARGET_FREQUENCY:
            raise RunError(f"the open loop stays {self.frequency_error / TARGET_FREQUENCY:+.2e} off 3.2 GHz "
                           f"after {attempt} trims, more than the helper's silent pull-in allows")
        return columns, edges


def open_frequency(columns, window=30e-9, until=None):
    """Oscillator frequency and mean vctrl over the last window of an open-loop run, or of its part up to
    until (s)."""
    crossings = oscillator_crossings(columns)
    if until is not None:
        crossings = crossings[crossings <= until]
    if len(crossings) == 0:
        raise RunError("the oscillator did not start in the open loop")
    end = crossings[-1]
    time = columns["time"]
    inside = (time >= end - window) & (time <= end)
    return frequency(crossings, end - window, end), float(np.mean(columns["v(vctrl)"][inside]))


def settled_control(columns, until=None):
    """The voltage on C1 over the last reference period of the run, or up to until (s), where vctrl settles
    with the pumps off."""
    if C1_PROBE not in columns:
        raise RunError(f"the run has no column {C1_PROBE}")
    time = columns["time"]
    end = time[-1] if until is None else until
    if end - REFERENCE_PERIOD < time[0] or end > time[-1]:
        raise RunError(f"the run holds no reference period of C1 up to {end * 1e9:g} ns")
    inside = (time >= end - REFERENCE_PERIOD) & (time <= end)
    return float(np.mean(columns[C1_PROBE][inside]))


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


def rising_time(columns, name, vdd, after):
    """The first rising crossing of name through vdd/2 after the time after, or nan."""
    found = rising_edges(columns, name, vdd)
    found = found[found > after]
    return float(found[0]) if len(found) else float("nan")


# THE RELEASE

# The logic enables the SSPD after 16 quiet cycles, at the 17th falling reference edge after the helper
# request, so its first sample is the 17th sampling instant after release.
ENABLE_CYCLES = 17
RELEASE_STEP = 20e-12               # s from the SSPD's zero at its first sample
LOOP_CYCLES = 70                    # reference cycles simulated after release, whatever happens
PRESET_TOLERANCE = 10e-6            # of the open loop against 3.2 GHz, where the closed run starts
RELEASE_SETTLE = 2                  # reference cycles after release left out of the free cycles' frequency


@dataclass
class Release:
    step: float                 # s, phase error from the zero at the SSPD's first sample
    offset: float               # s, sampled error at release, on the alignment's terms
    pfd: float                  # s, PFD error at release, divided late positive
    threshold: float            # s, loss-of-lock threshold on the side of pfd


def release_error(zero, residual, frequency_error, lol, ranges):
    """The sampled error at release that leaves RELEASE_STEP from the SSPD's zero at its first sample.

    zero is in ps, residual the open loop's PFD error with the sampler on its crossing (s), frequency_error
    in Hz (fast positive), lol the loss-of-lock thresholds by side ("up": the reference leads, so divided
    late), ranges the SSPD's correct-sign range early and late of the zero (s). The step takes the side that
    brings the PFD error nearer its own zero. A release whose PFD error reaches the lol threshold would set
    lol_flop and the activity flop and turn the run into a re-acquisition, so it raises.
    """
    before = -frequency_error / TARGET_FREQUENCY * ENABLE_CYCLES * REFERENCE_PERIOD
    centre = zero * 1e-12 - before
    step = -RELEASE_STEP if residual + centre > 0 else RELEASE_STEP
    early, late = ranges
    if not -early / 2 <= step <= late / 2:
        raise RunError(f"a {step * 1e12:+.0f} ps step leaves the SSPD's correct-sign range of "
                       f"{-early * 1e12:.0f} to {late * 1e12:.0f} ps by less than half")
    offset = centre + step
    pfd = residual + offset
    threshold = lol["up" if pfd > 0 else "down"]
    if abs(pfd) >= threshold:
        raise RunError(f"the release puts {pfd * 1e12:+.1f} ps on the PFD, at or past its loss-of-lock threshold "
                       f"of {threshold * 1e12:.1f} ps on that side")
    return Release(step, offset, pfd, threshold)


def predicted_window(errors, cycles):
    """Drift (ppm) and last error of a predicted track (ps, one a reference cycle from the SSPD's first
    sample) that ends cycles after release, read as the lock meter reads its last 0.2 us."""
    track = np.asarray(errors[:cycles - ENABLE_CYCLES], float)
    instants = np.arange(len(track)) * REFERENCE_PERIOD
    # Half a period more keeps the 21 instants of 0.2 us in the window against rounding.
    final, _, drift = lockmeter.tail(instants, track, lockmeter.PHASE_WINDOW + REFERENCE_PERIOD / 2)
    return drift, final


# THE OSCILLATOR'S START
# The open runs read the oscillator 15 to 45 ns after its start, while it still drifts, and at slow and
# fast tens of ppm of that drift come after release. A run of the oscillator with its loads at the loop's
# band spans the free cycles, from release to the SSPD's enable, and gives what the open runs' estimate
# misses of their frequency; a twin START_PROBE higher, as long as an open run, gives the gain.
START_PROBE = 0.015                 # V
START_PROBES = ("v(tank_p)", "v(tank_n)", "v(sb_p)", "v(sb_n)", "v(vctrl)", "v(xlf.zero)")
# Alignment puts the release 47.4 to 57.4 ns into the run, so the last free cycle ends before 217.4 ns.
START_RUN = PREROLL + ENABLE_CYCLES * REFERENCE_PERIOD


def free_window(release):
    """The free cycles of a closed run released at release (s): from RELEASE_SETTLE cycles after it to the
    last sampling instant before the SSPD's enable."""
    return release + RELEASE_SETTLE * REFERENCE_PERIOD, release + (ENABLE_CYCLES - 1) * REFERENCE_PERIOD


@dataclass
class Start:
    vctrl: float                # V, the run's preset
    crossings: np.ndarray       # s, rising tank crossings
    estimate: float             # Hz, the open runs' estimate, read from this run
    gain: float                 # Hz/V, between this run and its twin

    def free_frequency(self, release):
        """The tank's frequency over the free cycles of a closed run released at release (s)."""
        start, stop = free_window(release)
        if len(self.crossings) == 0 or stop > self.crossings[-1]:
            raise RunError(f"the start run ends before the free cycles of a release at {release * 1e9:.1f} ns")
        return frequency(self.crossings, start, stop)

    def correction(self, release):
        """What the open runs' estimate misses of the free cycles' frequency (Hz)."""
        return self.free_frequency(release) - self.estimate


def read_start(vctrl, columns, twin, gain):
    """The Start of a start run at vctrl and its twin, both with START_PROBES; gain (Hz/V) stands where the
    twin shows none."""
    until = open_edges()[1]
    found, read = open_frequency(columns, until=until)
    twin_found, twin_read = open_frequency(twin, until=until)
    if twin_read != read and (twin_found - found) / (twin_read - read) > 0:
        gain = (twin_found - found) / (twin_read - read)
    estimate = found + gain * (settled_control(columns, until) - read)
    crossings = lockmeter.crossings(columns["time"], columns["v(tank_p)"] - columns["v(tank_n)"], 0.0, rising=True)
    return Start(vctrl, crossings, estimate, gain)


def oscillator_start(corner, band, vctrl, presets, gain, name="start"):
    """The start run at vctrl and its twin, in parallel; gain (Hz/V) stands where the twin shows none."""
    def run(preset, stop, tag):
        columns = oscillator_run(corner, band, preset, tag, stop, presets, probes=START_PROBES)
        columns[C1_PROBE] = columns.pop("v(xlf.zero)")
        return columns

    columns, twin = parallel(lambda: run(vctrl, START_RUN, name),
                             lambda: run(vctrl + START_PROBE, open_edges()[1], f"{name}_twin"))
    return read_start(vctrl, columns, twin, gain)


# THE WHOLE TRANSISTOR LOOP

# Each pump's current into vctrl comes through a 0 V ammeter of its own, and C1's node is read too.
METERED = {"xsspd": "vsspd_meter", "xfll": "vfll_meter"}
PUMP_PROBES = {"xsspd": "i(v.xpll.vsspd_meter)", "xfll": "i(v.xpll.vfll_meter)"}
LOOP_PROBES = [PROBES[name] for name in (
    "v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)", "v(pfd_reference)",
    "v(vctrl)", "v(sspd_enable)", "v(clk_out_p)", "v(clk_out_n)", "i(vdd)")] + [
    "v(xpll.tank_p)", "v(xpll.tank_n)", *PUMP_PROBES.values(), C1_PROBE]
CYCLE_TABLE = "cycles.txt"


def metered_top_level(folder):
    """A copy of the top level whose sspd and fll_pump reach vctrl each through its own ammeter."""
    parts = instances()
    lines = {}
    for instance, meter in METERED.items():
        if instance not in parts:
            raise RunError(f"the top level lost {instance}")
        words = parts[instance].split()
        if words.count("vctrl") != 1:
            raise RunError(f"{instance} does not name vctrl exactly once: {parts[instance]}")
        net = f"vctrl_{instance[1:]}"
        words[words.index("vctrl")] = net
        lines[instance] = "\n".join([f"* {meter} is a 0 V source used only as an ammeter, {instance} into vctrl",
                                     " ".join(words), f"{meter} {net} vctrl 0"])
    return top_level(folder, lines, stem="pll_analog_metered")


@dataclass
class WholeLoop:
    figures: dict
    release: float              # s, start of the first aligned reference edge
    enabled: float              # s, sspd_enable through vdd/2 after release, nan if never
    phase: np.ndarray           # one row a reference cycle from release: s after release, sampled error at
                                # the sampler buffer and at the tank, both in ps
    cycles: dict                # identify.COLUMNS, one row a whole reference cycle from release
    start_gain: float           # Hz/V, between the start run and its twin


@dataclass
class Prepared:
    """The loop preset within PRESET_TOLERANCE of 3.2 GHz, its last open run, which alignment reads, and the
    start run, which corrects the estimate."""
    loop: Loop
    columns: dict
    edges: list
    start: Start
    cpu: float                  # CPU s of the start and open runs


def prepare_loop(corner, tuning, presets, shift=0.0, log=log):
    """The start run and the open runs that trim the preset. These need only the band, vctrl and gain, so
    they can run while the other blocks are measured.

    The start run is the loop's own oscillator with its loads, so its frequency over the free cycles and
    its twin's gain set the first open run's preset. The trims aim the estimate, corrected by the start
    run, at 3.2 GHz for a release at the end of the pre-roll.
    """
    def prepare():
        start = oscillator_start(corner, tuning.band, tuning.vctrl + shift, presets, tuning.gain)
        free = start.free_frequency(PREROLL)
        first = start.vctrl + (TARGET_FREQUENCY - free) / start.gain
        correction = start.correction(PREROLL)
        log(f"start run at {start.vctrl:.4f} V: the open runs' estimate {start.estimate / 1e9:.6f} GHz, the free cycles "
            f"{free / 1e9:.6f} GHz, so {correction / TARGET_FREQUENCY * 1e6:+.1f} ppm; {start.gain / 1e6:.1f} MHz/V "
            f"with its twin; the first preset moves {(first - start.vctrl) * 1e3:+.1f} mV (runs start, start_twin)")
        loop = Loop(corner, tuning.band, first, presets=presets)
        columns, edges = loop.settle_frequency(start.gain, log, 0.0, PRESET_TOLERANCE, accepted=PRESET_TOLERANCE,
                                               correction=correction)
        return Prepared(loop, columns, edges, start, 0.0)

    prepared, cpu = accounted(prepare)
    return replace(prepared, cpu=cpu)


def whole_loop(corner, tuning, prepared, zero, linear, ranges, lol, log=log, name="loop"):
    """The whole transistor loop at the corner from a prepared preset, LOOP_CYCLES after release.

    zero is the SSPD's own zero at the corner in ps (oscillator crossing after the sampling instant),
    linear the loop_model.Loop of the corner, ranges the SSPD's correct-sign range (early, late, s) and
    lol the discriminator's loss-of-lock thresholds (s, by side). The figures come from the last 20 cycles.
    """
    loop, columns, edges, start = prepared.loop, prepared.columns, prepared.edges, prepared.start
    aligned, residual = alignment(columns, corner.vdd, edges, 0.0)
    correction = start.correction(aligned)
    frequency_error = loop.estimate + correction - TARGET_FREQUENCY
    log(f"the start run puts the free cycles {correction / TARGET_FREQUENCY * 1e6:+.1f} ppm from the open runs' "
        f"estimate for a release at {aligned * 1e9:.1f} ns, so {frequency_error / TARGET_FREQUENCY * 1e6:+.1f} ppm "
        f"from 3.2 GHz")
    release = release_error(zero, residual, frequency_error, lol, ranges)
    first, _ = alignment(columns, corner.vdd, edges, release.offset)
    track = loop_model.phase_step(linear, LOOP_CYCLES - ENABLE_CYCLES + 1, zero * 1e-12 + release.step,
                                  frequency_error=frequency_error, zero=zero * 1e-12) * 1e12
    drift, final = predicted_window(track, LOOP_CYCLES)
    log(f"release at {first * 1e9:.3f} ns, {release.offset * 1e12:.1f} ps, so {release.step * 1e12:+.0f} ps from the "
        f"zero at the SSPD's enable and {release.pfd * 1e12:+.1f} ps on the PFD against its loss-of-lock threshold of "
        f"{release.threshold * 1e12:.1f} ps; open-loop PFD residual {residual * 1e12:.1f} ps (run {loop.aligned}); "
        f"the linear loop predicts {drift:+.2f} ppm and {final - zero:+.2f} ps from the zero at the run's end")

    stop = first + LOOP_CYCLES * REFERENCE_PERIOD
    metered = replace(loop, top=(metered_top_level(corner.folder),))
    data, closed_cpu = accounted(lambda: metered.closed(edges, reference_edges(first, stop), stop, name, LOOP_PROBES))
    columns = waveforms(data, LOOP_PROBES)
    window = stop - lockmeter.REFERENCE_CYCLES * REFERENCE_PERIOD
    figures = lockmeter.assess(columns, corner.vdd, first, zero, release_error=release.offset * 1e12,
                               supplies=["i(vdd)"], window=(window, stop), enable="v(sspd_enable)")
    figures["pfd_residual_ps"] = pfd_residual(columns, corner.vdd, window) * 1e12
    figures["output_swing_v"] = swing(columns, window)
    figures["open_residual_ps"] = residual * 1e12
    figures["release_step_ps"] = release.step * 1e12
    figures["release_pfd_ps"] = release.pfd * 1e12
    figures["lol_threshold_ps"] = release.threshold * 1e12
    figures["band"] = tuning.band
    figures["vctrl_start_v"] = loop.vctrl
    figures["open_error_ppm"] = frequency_error / TARGET_FREQUENCY * 1e6
    figures["start_correction_ppm"] = correction / TARGET_FREQUENCY * 1e6
    figures["run_us"] = LOOP_CYCLES * REFERENCE_PERIOD * 1e6
    figures["predicted_drift_ppm"] = drift
    figures["closed_cpu_s"] = closed_cpu
    figures["loop_cpu_s"] = closed_cpu + prepared.cpu
    log(f"loop figures from run {name} ({corner.name}, {LOOP_CYCLES * REFERENCE_PERIOD * 1e6:g} us after release), "
        f"window {window * 1e6:.3f} to {stop * 1e6:.3f} us")

    difference = columns["v(sb_p)"] - columns["v(sb_n)"]
    instants, errors = lockmeter.sampled_phase_error(columns["time"], columns["v(sample_clock)"], difference,
                                                     corner.vdd / 2)
    instants, errors = lockmeter.phase_track(instants, errors, first, release.offset * 1e12)

    # The sampler kicks the buffer's crossing back by up to 8 ps, so the tank's own phase comes too.
    tank = lockmeter.crossings(columns["time"], columns["v(xpll.tank_p)"] - columns["v(xpll.tank_n)"], 0.0, rising=True)
    nearest = tank[np.clip(np.searchsorted(tank, instants), 0, len(tank) - 1)]
    before = tank[np.clip(np.searchsorted(tank, instants) - 1, 0, len(tank) - 1)]
    nearest = np.where(np.abs(before - instants) < np.abs(nearest - instants), before, nearest)
    at_tank = np.unwrap((nearest - instants) * 1e12, period=lockmeter.VCO_PERIOD)
    at_tank += round((errors[0] - at_tank[0]) / lockmeter.VCO_PERIOD) * lockmeter.VCO_PERIOD

    enabled = rising_time(columns, "v(sspd_enable)", corner.vdd, first)

    # CYCLE BY CYCLE
    cycles = identify.cycle_rows(columns["time"], columns["v(xpll.tank_p)"] - columns["v(xpll.tank_n)"], instants,
                                 at_tank * 1e-12, columns[PUMP_PROBES["xsspd"]], columns[PUMP_PROBES["xfll"]],
                                 columns["v(vctrl)"], columns[C1_PROBE], enabled, first)
    identify.write_table(corner.folder / CYCLE_TABLE, cycles)
    log(f"per reference cycle from release (run {name}, table {corner.folder / CYCLE_TABLE}):")
    for index in range(len(cycles["cycle"])):
        log("  " + identify.row_text(cycles, index))
    return WholeLoop(figures, first, enabled, np.column_stack([instants - first, errors, at_tank]), cycles,
                     start.gain)
