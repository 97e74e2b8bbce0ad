#!/usr/bin/env python3
import numpy as np

import lockmeter
import pllrun
from pllrun import log

OFFSET = pllrun.VCO_PERIOD          # one oscillator period off the right lock point (R1)
FREQUENCY_ERROR = 5e-4              # and this far off in frequency at release
SETTLE_TIME = 2.5e-6
FIT_POINTS = 3                      # 0.30 V, vdd/2 and vdd - 0.30 V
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
    band, vctrl, _ = pllrun.tune(corner, log)

    # FITS AT THIS CORNER
    low, high = 0.3, corner.vdd - 0.3
    controls = np.linspace(low, high, FIT_POINTS)
    # Each fit runs through the pre-roll, since the sampler buffers load the tank once they start.
    settled = pllrun.PREROLL + 30e-9
    tanks = [pllrun.tank(corner, band, value, f"fit_{index}", settled) for index, value in enumerate(controls)]
    table = [(value, tank.frequency) for value, tank in zip(controls, tanks)]
    table = [(0.0, table[0][1] - (table[1][1] - table[0][1]) / (controls[1] - controls[0]) * low), *table,
             (corner.vdd, table[-1][1] + (table[-1][1] - table[-2][1]) / (controls[1] - controls[0]) * 0.3)]
    shape = tanks[FIT_POINTS // 2]
    delay, rise = pllrun.divider_delay(corner, band, vctrl)
    log(f"fit: {[f'{value:.3f} V {found / 1e9:.4f} GHz' for value, found in table]}, amplitude "
        f"{shape.amplitude:.3f} V, slope {shape.slope * 1e-12 * 1e3:.2f} mV/ps, divider delay "
        f"{delay * 1e12:.1f} ps, rise {rise * 1e12:.1f} ps")

    model = corner.folder / "oscillator_model.spice"
    model.write_text(oscillator_model(corner.vdd, table, shape, delay, rise))
    swapped = pllrun.top_level(corner.folder, {
        "xcoil": "* coil and oscillator in oscillator_model",
        "xvco": "xvco vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco divided state3 state2 "
                "state1 state0 oscillator_model",
        "xdiv": "* dividers in oscillator_model",
        "xc2c": "*",
        "xtspc": "*",
    })

    # START OFF FREQUENCY AND ONE PERIOD OFF
    controls, frequencies = zip(*table)
    start = float(np.interp(pllrun.TARGET_FREQUENCY * (1 + FREQUENCY_ERROR), frequencies, controls))
    loop = pllrun.Loop(corner, band, start, top=(model, swapped), kick=())
    columns, edges, cpu = loop.open("open")
    first, residual = pllrun.alignment(columns, corner.vdd, edges, OFFSET)
    log(f"release at {first * 1e9:.3f} ns, {OFFSET * 1e12:.1f} ps off, open-loop PFD residual {residual * 1e12:.1f} ps")

    stop = first + SETTLE_TIME
    data, cpu = loop.closed(edges, pllrun.reference_edges(first, stop), stop, "settling", PROBES)
    columns = pllrun.waveforms(data, PROBES)
    window = stop - lockmeter.REFERENCE_CYCLES * pllrun.REFERENCE_PERIOD
    figures = lockmeter.assess(columns, corner.vdd, enable="v(sspd_enable)")
    final = pllrun.pfd_residual(columns, corner.vdd, window)

    # The right point leaves the PFD error near the open-loop residual, a neighbour one period away.
    right = abs(final - residual) < pllrun.VCO_PERIOD / 2
    figures["right_point"] = int(right)
    figures["locked"] = int(figures["locked"] and right)
    figures["pfd_residual_ps"] = final * 1e12
    figures["cpu_s"] = cpu
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("settling", main)
