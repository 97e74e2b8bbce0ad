#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks       # noqa: E402
import lockmeter    # noqa: E402
import pllrun       # noqa: E402
from pllrun import log  # noqa: E402

OFFSET = pllrun.VCO_PERIOD          # one oscillator period off the right lock point (R1)
FREQUENCY_ERROR = 5e-4              # and this far off in frequency at release
SETTLE_TIME = 3e-6
STEP = 10e-12
PROBES = [pllrun.PROBES[name] for name in (
    "v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)", "v(pfd_reference)",
    "v(vctrl)", "v(sspd_enable)")]


def oscillator_model(vdd, table, tank, delay, rise):
    """The fitted oscillator and dividers, with the ports of vco_core and the divided outputs.

    A d_osc holds the measured frequency against vctrl, and its edges drive the tank nets as trapezoids
    of the measured amplitude and crossing slope. The divide-by-32 counts the same edges, so the
    divided edge keeps the measured delay from the tank crossing.
    """
    controls, frequencies = zip(*table)
    edge = 2 * (2 * tank.amplitude) / tank.slope          # 0 to 100 % of a side's trapezoid
    high, low = vdd + tank.amplitude, vdd - tank.amplitude
    lag = (delay + edge / 2 - rise / 2) % pllrun.VCO_PERIOD + pllrun.VCO_PERIOD
    return f"""
.subckt oscillator_model vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias divided state3 state2 state1 state0

* OSCILLATOR
aoscillator vctrl clock fitted_oscillator
.model fitted_oscillator d_osc(cntl_array=[{' '.join(f'{value:.6f}' for value in controls)}]
+ freq_array=[{' '.join(f'{value:.6e}' for value in frequencies)}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-15 fall_delay=1e-15)
atank_p [clock] [tank_p_source] tank_p_levels
atank_n [clock] [tank_n_source] tank_n_levels
.model tank_p_levels dac_bridge(out_low={low:.6f} out_high={high:.6f} out_undef={vdd:.6f} t_rise={edge:.4e} t_fall={edge:.4e})
.model tank_n_levels dac_bridge(out_low={high:.6f} out_high={low:.6f} out_undef={vdd:.6f} t_rise={edge:.4e} t_fall={edge:.4e})
rtank_p tank_p_source tank_p 50
rtank_n tank_n_source tank_n 50

* DIVIDERS
adivider clock counted fitted_divider
.model fitted_divider d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-15 fall_delay=1e-15)
aretime counted retimed fitted_delay
.model fitted_delay d_buffer(rise_delay={lag:.4e} fall_delay={lag:.4e})
adivided [retimed] [divided_source] divided_levels
.model divided_levels dac_bridge(out_low=0 out_high={vdd:.6f} out_undef={vdd / 2:.6f} t_rise={rise:.4e} t_fall={rise:.4e})
rdivided divided_source divided 100
rstate3 state3 vss 10k
rstate2 state2 vss 10k
rstate1 state1 vss 10k
rstate0 state0 vss 10k

* BIAS PIN
rbias ibias vss 16k
.ends
"""


def main():
    corner = pllrun.Corner.from_environment()
    presets = pllrun.slow_nodes(corner)
    tuning = pllrun.tune(corner, log, presets)
    band = tuning.band

    # FITS AT THIS CORNER
    # Each fit starts from the settled slow nodes and goes by the vctrl measured beside it. The lock
    # meter needs the SSPD's own zero at this corner, as the sampler buffer's crossing.
    low, high = 0.3, corner.vdd - 0.3
    shape = tuning.tank
    fit_low, fit_high, (delay, rise), sspd = pllrun.parallel(
        lambda: pllrun.tank(corner, band, low, "fit_low", presets),
        lambda: pllrun.tank(corner, band, high, "fit_high", presets),
        lambda: pllrun.divider_delay(corner, band, tuning.vctrl, presets),
        lambda: blocks.sspd(corner, shape.amplitude, tuning.vctrl))
    tanks = [fit_low, shape, fit_high]
    points = [(tank.vctrl, tank.frequency) for tank in tanks]
    slope_low = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    slope_high = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
    table = [(0.0, points[0][1] - slope_low * points[0][0]), *points,
             (corner.vdd, points[2][1] + slope_high * (corner.vdd - points[2][0]))]
    log(f"fit: {[f'{value:.3f} V {found / 1e9:.4f} GHz' for value, found in table]}, amplitude "
        f"{shape.amplitude:.3f} V, slope {shape.slope * 1e-12 * 1e3:.2f} mV/ps, divider delay "
        f"{delay * 1e12:.1f} ps, rise {rise * 1e12:.1f} ps (runs fit_low, tune, fit_high, divider_fit)")
    zero = sspd.zero_buffer * 1e12
    log(f"SSPD zero {zero:.1f} ps at the buffer (SSPD phase sweep)")

    model = corner.folder / "oscillator_model.spice"
    model.write_text(oscillator_model(corner.vdd, table, shape, delay, rise))
    # The replica sampler buffer clocks the divider chain and the output buffer drives the pins, so with
    # the fitted oscillator and dividers both drive nothing; their load on the tank is in the fit. They
    # are left out, and their bias legs end in diodes, as unused legs do in the oscillator runs.
    swapped = pllrun.top_level(corner.folder, {
        "xcoil": "* coil and oscillator in oscillator_model",
        "xvco": "xvco vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco divided state3 state2 "
                "state1 state0 oscillator_model",
        "xdiv": "* dividers in oscillator_model",
        "xc2c": "*",
        "xtspc": "*",
        "xsbr": "xdiode_sbr ibias_sbr ibias_sbr vss vss sg13_lv_nmos w=4u l=1u",
        "xout": "xdiode_out ibias_out ibias_out vss vss sg13_lv_nmos w=4u l=1u",
    })
    presets = {node: value for node, value in presets.items() if not node.startswith("xsbr.")}

    # START OFF FREQUENCY AND ONE PERIOD OFF
    # No varactor is simulated, so the step is coarser than the kit's 50 a cycle; the oscillator's
    # frequency comes from the fitted table, not from integration.
    pllrun.STEP = STEP
    controls, frequencies = zip(*table)
    start = float(np.interp(pllrun.TARGET_FREQUENCY * (1 + FREQUENCY_ERROR), frequencies, controls))
    loop = pllrun.Loop(corner, band, start, top=(model, swapped), kick=(), presets=presets)
    columns, edges = loop.open("open")
    first, residual = pllrun.alignment(columns, corner.vdd, edges, OFFSET)
    log(f"release at {first * 1e9:.3f} ns, {OFFSET * 1e12:.1f} ps off, open-loop PFD residual "
        f"{residual * 1e12:.1f} ps (run open)")

    stop = first + SETTLE_TIME
    data = loop.closed(edges, pllrun.reference_edges(first, stop), stop, "settling", PROBES)
    columns = pllrun.waveforms(data, PROBES)
    window = stop - lockmeter.REFERENCE_CYCLES * pllrun.REFERENCE_PERIOD
    figures = lockmeter.assess(columns, corner.vdd, first, zero, release_error=OFFSET * 1e12,
                               enable="v(sspd_enable)")
    final = pllrun.pfd_residual(columns, corner.vdd, window)

    # The right point leaves the PFD error near the open-loop residual, a neighbour one period away.
    right = abs(final - residual) < pllrun.VCO_PERIOD / 2
    figures["right_point"] = int(right)
    figures["locked"] = int(figures["locked"] and right)
    figures["pfd_residual_ps"] = final * 1e12
    figures["sspd_enabled_us"] = (pllrun.rising_time(columns, "v(sspd_enable)", corner.vdd, first) - first) * 1e6
    figures["cpu_s"] = pllrun.cpu_total()
    log(f"settling figures from run settling ({corner.name}, {SETTLE_TIME * 1e6:g} us after release), "
        f"window {window * 1e6:.3f} to {stop * 1e6:.3f} us")
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("settling", main)
