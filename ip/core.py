#!/usr/bin/env python3
"""Drawn switching core netlist"""

from pathlib import Path

GM_UNITS = 4
LOWER_UNITS = 4
UPPER_UNITS = 8
FOLLOWER_UNITS = 4

# Side of the square MIM between the emitters of each upper unit pair, 0.5 pF.
# At the LO it leaves about 61 ohm of each 1.2 kohm, so the quad commutates with the 350 to
# 420 mV the splitter delivers at every corner. Its corner near 130 MHz keeps the whole
# degeneration at DC and IF, where it holds the LO-enable offset step.
BYPASS_SIDE = "18.2u"

PORTS = ("vcc vss base_p base_n le_p le_n col_p col_n lq_p lq_n lo_ip lo_in lo_qp lo_qn "
         "out_p out_n ef_col_p ef_col_n if_p if_n")

# device: collector, base, emitter node
LOWER = {"a": ("mid_a", "lo_ip", "lq_p"), "b": ("mid_b", "lo_in", "lq_p"),
         "c": ("mid_b", "lo_ip", "lq_n"), "d": ("mid_a", "lo_in", "lq_n")}
UPPER = {"ap": ("out_p", "lo_qp", "mid_a"), "an": ("out_n", "lo_qn", "mid_a"),
         "bp": ("out_n", "lo_qp", "mid_b"), "bn": ("out_p", "lo_qn", "mid_b")}

# bypass: top plate, bottom plate
BYPASS = {"a": ("ap", "an"), "b": ("bp", "bn")}


def units(prefix, count, terminals, note):
    for unit in range(1, count + 1):
        comment = f"  $ {note}" if unit == 1 and note else ""
        yield f"{prefix}{unit} {terminals} vss npn13G2 Nx=1{comment}"


def lines():
    yield "* switching core, drawn by layout/core.py, typed out by ip/core.py"
    yield f".subckt core {PORTS}"
    yield ""
    yield "* transconductor pair, four units a side"
    yield from units("xgm_p", GM_UNITS, "col_p base_p le_p", "0.5 mA a unit, Vbe 0.845 V, fT 245 GHz")
    yield from units("xgm_n", GM_UNITS, "col_n base_n le_n", "")
    yield ""
    yield "* lower quad on LO I, four units a device"
    first = True
    for name, (collector, base, emitter) in LOWER.items():
        note = "0.375 mA a unit when on, Vbe 0.83 V, fT 215 GHz" if first else ""
        yield from units(f"xlower_{name}", LOWER_UNITS, f"{collector} {base} {emitter}", note)
        first = False
    yield ""
    yield "* upper quad on LO Q, eight units a device"
    yield "* Every unit carries its own 1.2 kohm emitter resistor (150 ohm a device). This cuts the"
    yield "* balanced gain of a parked quad to about 1.6, which keeps the LO-enable offset step small."
    first = True
    for name, (collector, base, emitter) in UPPER.items():
        for unit in range(1, UPPER_UNITS + 1):
            node = f"e_{name}{unit}"
            unit_note = "  $ 0.19 mA a unit when on, Vbe 0.81 V, fT 150 GHz" if first else ""
            resistor_note = "  $ 1.2 kohm, 225 mV at full current" if first else ""
            yield f"xupper_{name}{unit} {collector} {base} {node} vss npn13G2 Nx=1{unit_note}"
            yield f"xrupper_{name}{unit} {node} {emitter} vss rppd w=2u l=9.04u{resistor_note}"
            first = False
    yield ""
    yield "* bypass the upper-quad degeneration for the LO"
    yield "* Each MIM joins the emitters of the two units that share a tail, so it shorts the"
    yield "* degeneration for the LO only. The parked quad keeps its low balanced gain at DC and IF."
    first = True
    for name, (top, bottom) in BYPASS.items():
        for unit in range(1, UPPER_UNITS + 1):
            note = "  $ 0.5 pF, 61 ohm a side at 2.62 GHz against 1.2 kohm, corner near 130 MHz" if first else ""
            yield f"xcbyp_{name}{unit} e_{top}{unit} e_{bottom}{unit} cap_cmim w={BYPASS_SIDE} l={BYPASS_SIDE}{note}"
            first = False
    yield ""
    yield "* load resistors, two halves a side for cross-coupling"
    yield "xrl_p1 vcc out_p vss rppd w=3u l=6.71u  $ 600 ohm a half, 300 ohm and 40 um2 a side for the offset budget"
    yield "xrl_p2 vcc out_p vss rppd w=3u l=6.71u"
    yield "xrl_n1 vcc out_n vss rppd w=3u l=6.71u"
    yield "xrl_n2 vcc out_n vss rppd w=3u l=6.71u"
    yield ""
    yield "* IF followers, four units a side"
    yield from units("xef_p", FOLLOWER_UNITS, "ef_col_p out_p if_p",
                     "0.125 mA a unit, Vbe 0.795 V, four units for Vbe matching")
    yield from units("xef_n", FOLLOWER_UNITS, "ef_col_n out_n if_n", "")
    yield ""
    yield ".ends core"


def text():
    return "\n".join(lines()) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "core.spice"
    target.write_text(text())
    print(f"core: wrote {target}")
