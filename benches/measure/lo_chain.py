#!/usr/bin/env python3
"""LO chain stage by stage"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import lo_phase  # noqa: E402
import waves  # noqa: E402

# differential stages from the limiter inputs to the quad bases: name, I pair, Q pair
STAGES = (
    ("input", ("v(xdut.lo_i)", "v(xdut.lo_ir)"), ("v(xdut.lo_q)", "v(xdut.lo_qr)")),
    ("pair1", ("v(xdut.xlo.xchan_i.c1p)", "v(xdut.xlo.xchan_i.c1n)"),
     ("v(xdut.xlo.xchan_q.c1p)", "v(xdut.xlo.xchan_q.c1n)")),
    ("pair2", ("v(xdut.xlo.xchan_i.c2p)", "v(xdut.xlo.xchan_i.c2n)"),
     ("v(xdut.xlo.xchan_q.c2p)", "v(xdut.xlo.xchan_q.c2n)")),
    ("follower", ("v(xdut.xlo.oip)", "v(xdut.xlo.oin)"), ("v(xdut.xlo.oqp)", "v(xdut.xlo.oqn)")),
    ("quad", ("v(xdut.lo_ip)", "v(xdut.lo_im)"), ("v(xdut.lo_qp)", "v(xdut.lo_qn)")),
)

# the LO ahead of the limiters, against its reference or ground
SOURCES = (("split", "v(xdut.xsplit.x)", "v(xdut.lr)"), ("pin", "v(lo_in)", None))

LEVELS = (
    ("h1_i", "v(xdut.xlo.xchan_i.h1)"),
    ("h2_i", "v(xdut.xlo.xchan_i.h2)"),
    ("h1_q", "v(xdut.xlo.xchan_q.h1)"),
    ("h2_q", "v(xdut.xlo.xchan_q.h2)"),
    ("i_li1", "v(xdut.i_li1)"),
    ("i_li2", "v(xdut.i_li2)"),
    ("i_lq1", "v(xdut.i_lq1)"),
    ("i_lq2", "v(xdut.i_lq2)"),
    ("lr", "v(xdut.lr)"),
)

SUPPLIES = ("i(v.xsup.vboard_vcc)", "i(v.xsup.vboard_vcclo)")

# device groups by instance path
GROUPS = (
    ("first_pairs", re.compile(r"\.xlo\.xchan_[iq]\.xq1[pn]_\w+$")),
    ("second_pairs", re.compile(r"\.xlo\.xchan_[iq]\.xq2[pn]_\w+$")),
    ("followers", re.compile(r"\.xlo\.xchan_[iq]\.xqf[pn]_\w+$")),
    ("tail_sinks", re.compile(r"\.xbias\.xq_l[iq][12]$")),
)

FAULTS = (*downconvert.FAULTS, lo_phase.DataError)


def trace(vectors, name, reference=None):
    """A saved voltage, less its reference when there is one."""
    missing = [node for node in (name, reference) if node and node not in vectors]
    if missing:
        raise waves.WaveError(f"the raw file lacks {', '.join(missing)}")
    return vectors[name] - vectors[reference] if reference else vectors[name]


def lo_window(vectors):
    """The LO frequency and the fit window of the last lo_phase.PERIODS periods."""
    time = trace(vectors, "time")
    if np.any(np.diff(time) < 0):
        raise waves.WaveError("time runs backwards in the record")
    flo = float(trace(vectors, "flo_hz")[-1])
    if not flo > 0:
        raise waves.WaveError(f"LO frequency {flo} is not positive")
    period = 1.0 / flo
    stop = float(time[-1])
    start = stop - lo_phase.PERIODS * period
    if start < time[0] + period:
        raise waves.WaveError(f"record of {stop - time[0]:.3e} s is shorter than {lo_phase.PERIODS + 1} LO periods")
    return time, flo, start, stop


def harmonics(time, values, flo, start, stop):
    """Amplitudes of harmonics 1 to lo_phase.HARMONICS from the same fit as lo_phase, index 0 unused."""
    count = int(round((stop - start) * flo)) * lo_phase.POINTS_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    phase = 2 * math.pi * flo * (grid - start)
    basis = [np.ones_like(grid), (grid - start) * flo]
    for order in range(1, lo_phase.HARMONICS + 1):
        basis += [np.cos(order * phase), np.sin(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), np.interp(grid, time, values), rcond=None)
    return np.concatenate([[0.0], np.hypot(coefficients[2::2], coefficients[3::2])])


def tone(name, time, values, flo, start, stop):
    """Fundamental amplitude and phase, and the third harmonic over the fundamental."""
    amplitude, phase = lo_phase.fit_fundamental(time, values, flo, start, stop)
    if not amplitude > 0:
        raise waves.WaveError(f"{name} carries no LO")
    return amplitude, phase, harmonics(time, values, flo, start, stop)[3] / amplitude


def stages(vectors, time, flo, start, stop):
    """Amplitude and third harmonic of I and Q at every stage, and their phase error."""
    figures = {}
    for stage, pair_i, pair_q in STAGES:
        amplitude_i, phase_i, third_i = tone(f"{stage} I", time, trace(vectors, *pair_i), flo, start, stop)
        amplitude_q, phase_q, third_q = tone(f"{stage} Q", time, trace(vectors, *pair_q), flo, start, stop)
        error, difference = lo_phase.phase_error(phase_i, phase_q)
        print(f"lo_chain: {stage} I {1e3 * amplitude_i:.1f} mV, Q {1e3 * amplitude_q:.1f} mV, "
              f"Q - I {difference:.2f} deg")
        figures.update({f"{stage}_i_mv": 1e3 * amplitude_i, f"{stage}_q_mv": 1e3 * amplitude_q,
                        f"{stage}_i_h3_pct": 100 * third_i, f"{stage}_q_h3_pct": 100 * third_q})

        # name the quad bases' error as lo_phase does
        figures["error_deg" if stage == "quad" else f"{stage}_error_deg"] = error
    return figures


def crossings(vectors, time, flo, start, stop):
    """Crossing skew and duty cycles at the quad bases, as lo_phase finds them."""
    _stage, pair_i, pair_q = STAGES[-1]
    i_times, i_rising = lo_phase.window_crossings("quad I", time, trace(vectors, *pair_i), start, stop)
    q_times, q_rising = lo_phase.window_crossings("quad Q", time, trace(vectors, *pair_q), start, stop)
    print(f"lo_chain: {i_times.size} I and {q_times.size} Q zero crossings at the quad bases")
    return {"skew_deg": lo_phase.crossing_skew(i_times, i_rising, q_times, q_rising, flo),
            "i_duty_pct": lo_phase.positive_pct(i_times, i_rising, start, stop),
            "q_duty_pct": lo_phase.positive_pct(q_times, q_rising, start, stop)}


def sources(vectors, time, flo, start, stop):
    """Fundamental and third harmonic of the splitter input and the pin."""
    figures = {}
    for name, node, reference in SOURCES:
        amplitude, _phase, third = tone(name, time, trace(vectors, node, reference), flo, start, stop)
        if not third > 0:
            raise waves.WaveError(f"{name} has no third harmonic to express in dBc")
        figures.update({f"{name}_mv": 1e3 * amplitude, f"{name}_h3_dbc": 20 * math.log10(third)})
    return figures


def levels(vectors, time, start, stop):
    """Mean supply drops, tail levels and splitter return, and the supply current."""
    figures = {f"{name}_v": waves.mean(time, trace(vectors, node), start, stop) for name, node in LEVELS}
    supply = -sum(trace(vectors, name) for name in SUPPLIES)
    figures["idd_ma"] = 1e3 * waves.mean(time, supply, start, stop)
    return figures


def group_devices(devices):
    """The npns of each LO chain group, which must hold at least one."""
    grouped = {}
    for group, pattern in GROUPS:
        grouped[group] = [device for device in devices if pattern.search(device[0])]
        if not grouped[group]:
            raise waves.WaveError(f"the netlist holds no npn of group {group}")
    return grouped


def vce_groups(vectors, devices, start, stop):
    """Largest Vce above 10 uA and smallest above 100 uA of each group, with their devices.
    A group without a device above 100 uA has no smallest Vce."""
    figures, worst = {}, {}
    for group, members in group_devices(devices).items():
        try:
            scan = downconvert.vce_scan(vectors, members, start, stop)[0]
        except waves.WaveError as error:
            raise waves.WaveError(f"{group}: {error}") from error
        figures[f"vce_{group}_max_v"] = scan[0]

        # Leave the smallest Vce out when no device passes 100 uA. The scan has read every probe
        # by then, and the first-pair units stay below 100 uA at slow_cold with the LO at -8 dBm.
        try:
            floor = downconvert.vce_floor(vectors, members, start, stop)[0]
        except waves.WaveError:
            floor = (None, None)
            print(f"lo_chain: {group} of {len(members)} npns, none above "
                  f"{downconvert.FLOOR_CURRENT * 1e6:.0f} uA, Vce up to {scan[0]:.4f} V at {scan[1]}")
        else:
            figures[f"vce_{group}_min_v"] = floor[0]
            print(f"lo_chain: {group} of {len(members)} npns, Vce {floor[0]:.4f} V at {floor[1]} "
                  f"to {scan[0]:.4f} V at {scan[1]}")
        worst[group] = (floor[1], scan[1])
    return figures, worst


def measure(vectors, devices):
    time, flo, start, stop = lo_window(vectors)
    print(f"lo_chain: fitting {lo_phase.PERIODS} periods at {flo / 1e9:.4f} GHz ending at {stop * 1e9:.3f} ns")
    figures = {"flo_ghz": flo / 1e9}
    figures.update(sources(vectors, time, flo, start, stop))
    figures.update(stages(vectors, time, flo, start, stop))
    figures.update(crossings(vectors, time, flo, start, stop))
    figures.update(levels(vectors, time, start, stop))
    vce, worst = vce_groups(vectors, devices, start, stop)
    figures.update(vce)
    return figures, worst


def main(argv=None):
    args = downconvert.record_parser(__doc__).parse_args(argv)
    try:
        vectors, devices = downconvert.load(args, "lo_chain")
        figures, worst = measure(vectors, devices)
    except FAULTS as error:
        print(f"lo_chain: cannot measure: {error}", file=sys.stderr)
        return 1
    for group, (lowest, highest) in worst.items():
        print(f"lo_chain: {group} lowest {lowest or 'none'}, highest {highest}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
