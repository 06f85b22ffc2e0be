#!/usr/bin/env python3
"""Types out ip/quads.spice, the stacked switching quads, unit by unit"""

import math
from pathlib import Path

LOWER_UNITS = 4
UPPER_UNITS = 8

# device: collector, base, emitter node
LOWER = {"a": ("mid_a", "lo_ip", "lq_p"), "b": ("mid_b", "lo_in", "lq_p"),
         "c": ("mid_b", "lo_ip", "lq_n"), "d": ("mid_a", "lo_in", "lq_n")}
UPPER = {"ap": ("out_p", "lo_qp", "mid_a"), "an": ("out_n", "lo_qn", "mid_a"),
         "bp": ("out_n", "lo_qp", "mid_b"), "bn": ("out_p", "lo_qn", "mid_b")}

LOWER_NOTE = "0.375 mA a unit when on, Vbe 0.83 V, fT 215 GHz"
UPPER_NOTE = "0.19 mA a unit when on, Vbe 0.81 V, fT 150 GHz"
RESISTOR_NOTE = "1.2 kohm, 225 mV at full current"

# Side in um of the square MIM between the emitters of each upper unit pair, 0.5 pF.
# At the LO it leaves about 61 ohm of each 1.2 kohm, so the quad commutates with the 350 to
# 420 mV the splitter delivers at every corner. Its corner near 130 MHz keeps the whole
# degeneration at DC and IF, where it holds the LO-enable offset step.
BYPASS_SIDE = 18.2


def bypass_note():
    """Capacitance of one bypass MIM and its reason, from the kit's area and edge terms."""
    farads = 1.5e-15 * BYPASS_SIDE ** 2 + 40e-18 * 4 * BYPASS_SIDE
    half = 1 / (2 * math.pi * 2.62e9 * 2 * farads)
    corner = 1 / (2 * math.pi * 1.2e3 * 2 * farads)
    return (f"{farads * 1e12:.2f} pF, {half:.0f} ohm a side at 2.62 GHz against 1.2 kohm, "
            f"corner {corner / 1e6:.0f} MHz above the IF")


def lines():
    yield "* stacked switching quads, typed out by ip/quads.py"
    yield ".subckt quads vss lq_p lq_n lo_ip lo_in lo_qp lo_qn out_p out_n"
    yield ""
    yield "* lower quad on LO I, four units a device"
    first = True
    for name, (collector, base, emitter) in LOWER.items():
        for unit in range(1, LOWER_UNITS + 1):
            note = f"  $ {LOWER_NOTE}" if first else ""
            yield f"xlower_{name}{unit} {collector} {base} {emitter} vss npn13G2 Nx=1{note}"
            first = False
    yield ""
    yield "* upper quad on LO Q, eight units a device"
    yield "* Every unit carries its own 1.2 kohm emitter resistor (150 ohm a device). This cuts the"
    yield "* balanced gain of a parked quad to about 1.6, which keeps the LO-enable offset step small."
    first = True
    for name, (collector, base, emitter) in UPPER.items():
        for unit in range(1, UPPER_UNITS + 1):
            node = f"e_{name}{unit}"
            yield f"xupper_{name}{unit} {collector} {base} {node} vss npn13G2 Nx=1" + (f"  $ {UPPER_NOTE}" if first else "")
            yield f"xrupper_{name}{unit} {node} {emitter} vss rppd w=2u l=9.04u" + (f"  $ {RESISTOR_NOTE}" if first else "")
            first = False
    yield ""
    yield "* emitter bypass of the upper units"
    yield "* Each MIM joins the emitters of the two units that share a tail, so it shorts the"
    yield "* degeneration for the LO only. The parked quad keeps its low balanced gain at DC and IF."
    first = True
    for pair, (left, right) in (("a", ("ap", "an")), ("b", ("bp", "bn"))):
        for unit in range(1, UPPER_UNITS + 1):
            size = f"w={BYPASS_SIDE}u l={BYPASS_SIDE}u"
            yield f"xcbyp_{pair}{unit} e_{left}{unit} e_{right}{unit} cap_cmim {size}" + (f"  $ {bypass_note()}" if first else "")
            first = False
    yield ""
    yield ".ends quads"


def text():
    return "\n".join(lines()) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "quads.spice"
    target.write_text(text())
    print(f"quads: wrote {target}")
