#!/usr/bin/env python3
"""DC levels, supply currents and Vce by block"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import netlist  # noqa: E402
import waves  # noqa: E402

# key nodes: figure name, block, net as simulated
NODES = (
    ("vcc", "supplies", "vcc"),
    ("vcclo", "supplies", "vcclo"),
    ("vcc_core", "supplies", "xdut.vcc_core"),
    ("vcclo_sw", "supplies", "xdut.vcclo_sw"),
    ("mirror", "bias", "xdut.xbias.mirror"),
    ("vlq", "bias", "xdut.vlq"),
    ("vlo_bias", "bias", "xdut.vlo_bias"),
    ("vuq", "bias", "xdut.vuq"),
    ("vgm", "bias", "xdut.vgm"),
    ("vdump", "bias", "xdut.vdump"),
    ("uq_sink", "bias", "xdut.xbias.uq_c"),
    ("gm_base", "transconductor", "xdut.base_p"),
    ("gm_tail", "transconductor", "xdut.tail"),
    ("gm_col", "transconductor", "xdut.gm_col_p"),
    ("lq_emitter", "lower quad", "xdut.lq_p"),
    ("lq_base", "lower quad", "xdut.lo_ip"),
    ("uq_emitter", "upper quad", "xdut.xcore.mid_a"),
    ("uq_base", "upper quad", "xdut.lo_qp"),
    ("if_node", "IF output", "xdut.out_p"),
    ("ef_col", "IF output", "xdut.ef_col_p"),
    ("if_out", "IF output", "if_p"),
    ("lo_base", "LO buffer", "xdut.xlo.bp"),
    ("lo_tail", "LO buffer", "xdut.i_lo"),
    ("lo_pair_col", "LO buffer", "xdut.xlo.kp"),
    ("lo_cascode_base", "LO buffer", "xdut.xlo.g"),
    ("lo_cascode_col", "LO buffer", "xdut.xlo.tp"),
    ("lo_load_top", "LO buffer", "xdut.xlo.h"),
    ("lo_ef_col", "LO buffer", "xdut.xlo.f"),
    ("lo_out", "LO buffer", "xdut.lo_p"),
    ("split_in", "splitter", "xdut.xsplit.xp"),
)

SUPPLIES = (("i_vcc_ma", "i(v.xsup.vboard_vcc)", 1e3), ("i_vcclo_ma", "i(v.xsup.vboard_vcclo)", 1e3),
            ("i_vddl_ua", "i(v.xsup.vboard_vddl)", 1e6))

# Core devices are grouped by their collector net, because extraction renumbers the merged units.
CORE_GROUPS = (("gm_col_", "gm_pair"), ("mid_", "lower_quad"), ("out_", "upper_quad"), ("ef_col_", "if_followers"))
LO_GROUPS = (("xqf", "lo_followers"), ("xqc", "lo_cascodes"), ("xq", "lo_pair"))
SINKS = ("xq_tail", "xq_lqp", "xq_lqn", "xq_ilo")


def group_of(device):
    """The group of an npn, from its block, name and collector net; other blocks go by their instance name."""
    path, collector, _base, _emitter = device
    parts = path.split(".")
    block, leaf = parts[1] if len(parts) > 2 else parts[0], parts[-1]
    net = collector.rsplit(".", 1)[-1]
    if block == "xcore":
        for prefix, group in CORE_GROUPS:
            if net.startswith(prefix):
                return group
    elif block == "xgm":
        return "dump"
    elif block == "xlo":
        for prefix, group in LO_GROUPS:
            if leaf.startswith(prefix):
                return group
    elif block == "xbias":
        return "sinks" if leaf.startswith(SINKS) else "bias"
    return block


def final(vectors, name):
    """The last value of a vector, which must be there and finite."""
    if name not in vectors:
        raise waves.WaveError(f"the raw file lacks {name}")
    value = float(vectors[name][-1])
    if not math.isfinite(value):
        raise waves.WaveError(f"{name} is not finite")
    return value


def node_levels(vectors):
    """Each key node at the end of the record, and the largest change of any over the record as (volts, name)."""
    levels, drift = {}, (0.0, "none")
    for name, _block, node in NODES:
        levels[name] = final(vectors, f"v({node})")
        change = abs(levels[name] - float(vectors[f"v({node})"][0]))
        if change > drift[0]:
            drift = (change, name)
    return levels, drift


def supply_currents(vectors):
    return {name: -scale * final(vectors, vector) for name, vector, scale in SUPPLIES}


def describe(device):
    """A device with the last part of its collector, base and emitter nets."""
    path, *nets = device
    return f"{path} ({' '.join(net.rsplit('.', 1)[-1] for net in nets)})"


def vce_by_group(vectors, devices):
    """Every npn above 10 uA at the end of the record as (group, Vce, current, device), and the largest
    and smallest of each group."""
    stop = vectors["time"][-1]
    by_name = {device[0]: device for device in devices}
    conducting = []
    for name, vce, current in downconvert.traces(vectors, devices, stop, stop):
        if current[-1] > downconvert.ON_CURRENT:
            conducting.append((group_of(by_name[name]), float(vce[-1]), float(current[-1]), by_name[name]))
    if not conducting:
        raise waves.WaveError("no npn carries current at the end of the record")
    largest, smallest = {}, {}
    for entry in conducting:
        group, vce = entry[0], entry[1]
        if group not in largest or vce > largest[group][1]:
            largest[group] = entry
        if group not in smallest or vce < smallest[group][1]:
            smallest[group] = entry
    return conducting, largest, smallest


def reference_vbe(vectors, devices, name):
    """Vbe and collector current of one device at the end of the record."""
    found = [device for device in devices if device[0] == name]
    if not found:
        raise netlist.NetlistError(f"no npn {name} in the macro")
    current, _collector, _emitter = netlist.vector_names(found[0])
    _path, _collector, base, emitter = found[0]
    level = lambda node: 0.0 if node == "0" else final(vectors, f"v({node})")
    return level(base) - level(emitter), final(vectors, current)


def measure(vectors, devices, reference):
    levels, drift = node_levels(vectors)
    figures = {f"{name}_v": value for name, value in levels.items()}
    figures.update(supply_currents(vectors))
    conducting, largest, smallest = vce_by_group(vectors, devices)
    for group in sorted(largest):
        figures[f"vce_{group}_max_v"] = largest[group][1]
        figures[f"vce_{group}_min_v"] = smallest[group][1]
    figures["vce_max_v"] = max(entry[1] for entry in conducting)
    figures["vce_min_v"] = min(entry[1] for entry in conducting)
    vbe, current = reference_vbe(vectors, devices, reference)
    figures["vbe_ref_v"] = vbe
    figures["ic_ref_ua"] = 1e6 * current
    figures["drift_mv"] = 1e3 * drift[0]
    return figures, conducting, (largest, smallest), drift


def main(argv=None):
    parser = downconvert.record_parser(__doc__)
    parser.add_argument("--reference", default="xdut.xbias.xq_lqd2", help="npn whose Vbe is printed")
    args = parser.parse_args(argv)
    try:
        vectors, devices = downconvert.load(args, "levels")
        figures, conducting, (largest, smallest), drift = measure(vectors, devices, args.reference.lower())
    except downconvert.FAULTS as error:
        print(f"levels: cannot measure: {error}", file=sys.stderr)
        return 1

    # every conducting device, then the extremes of each group
    print(f"levels: {len(conducting)} npn13G2 devices carry more than {downconvert.ON_CURRENT * 1e6:.0f} uA")
    for group, vce, current, device in sorted(conducting, key=lambda entry: (entry[0], -entry[1])):
        print(f"levels: npn {group} Vce {vce:.4f} V Ic {1e3 * current:.4f} mA at {describe(device)}")
    for label, extremes in (("largest", largest), ("smallest", smallest)):
        for group, (_group, vce, current, device) in sorted(extremes.items()):
            print(f"levels: {label} {group} Vce {vce:.4f} V Ic {1e3 * current:.4f} mA at {describe(device)}")
    print(f"levels: reference {args.reference} Vbe {figures['vbe_ref_v']:.4f} V at {figures['ic_ref_ua']:.1f} uA")
    print(f"levels: largest change over the record {1e3 * drift[0]:.3f} mV on {drift[1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
