#!/usr/bin/env python3
import lockmeter
import pllrun
from pllrun import log

OFFSET = 60e-12             # oscillator crossing after the sampling instant at release
LOOP_TIME = 1.2e-6          # after release
PROBES = [pllrun.PROBES[name] for name in (
    "v(sample_clock)", "v(sb_p)", "v(sb_n)", "v(divided)", "v(up_out)", "v(dn_out)", "v(pfd_reference)",
    "v(vctrl)", "v(sspd_enable)", "v(clk_out_p)", "v(clk_out_n)", "i(vdd)")]


def main():
    corner = pllrun.Corner.from_environment()
    band, vctrl, gain = pllrun.tune(corner, log)
    log(f"band {band}, vctrl {vctrl:.4f} V, K_VCO {gain / 1e6:.1f} MHz/V")
    loop = pllrun.Loop(corner, band, vctrl)
    columns, edges = loop.settle_frequency(gain, log)
    first, residual = pllrun.alignment(columns, corner.vdd, edges, OFFSET)
    log(f"release at {first * 1e9:.3f} ns, open-loop PFD residual {residual * 1e12:.1f} ps")

    stop = first + LOOP_TIME
    data, cpu = loop.closed(edges, pllrun.reference_edges(first, stop), stop, "loop", PROBES)
    columns = pllrun.waveforms(data, PROBES)
    window = stop - lockmeter.REFERENCE_CYCLES * pllrun.REFERENCE_PERIOD
    figures = lockmeter.assess(columns, corner.vdd, supplies=["i(vdd)"], window=(window, stop),
                               enable="v(sspd_enable)")
    figures["pfd_residual_ps"] = pllrun.pfd_residual(columns, corner.vdd, window) * 1e12
    figures["output_swing_v"] = pllrun.swing(columns, window)
    figures["band"] = band
    figures["vctrl_start_v"] = loop.vctrl
    figures["cpu_s"] = cpu
    pllrun.report(figures)
    return 0


if __name__ == "__main__":
    pllrun.bench("loop", main)
