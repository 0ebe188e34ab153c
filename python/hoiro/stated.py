"""Stated mismatch of the diffusion resistors"""

import re

# The kit's res_generic_nd has no mismatch term. The benches give every instance a body
# mismatch of 2.06 %um over the square root of its area, the kit's measured figure for its
# 300 ohm/sq poly body and twice the kit's estimate for its implanted p-well resistor
# (res_iso_pw, 1.0 %um). Contacts get no term. The factor follows mismatch_factor and
# MC_MM_SWITCH, so a copy that holds a cell matched holds these resistors matched too.
COEFFICIENT = 0.0206
WRAPPER = "hoiro_res_generic_nd_stated"
KIT = "sky130_fd_pr__res_generic_nd"

SUBCIRCUIT = f"""
* res_generic_nd with a stated body mismatch, each instance drawing its own factor
.subckt {WRAPPER} t1 t2 b w=1 l=1 mult=1
.param stretch = {{1 + {COEFFICIENT}*mismatch_factor*MC_MM_SWITCH*agauss(0, 1, 1)/sqrt(w*l*mult)}}
xbody t1 t2 b {KIT} w={{w}} l={{l*stretch}}
.ends {WRAPPER}
"""

INSTANCE = re.compile(rf"^(X\S+\s+\S+\s+\S+\s+\S+\s+){KIT}(\s.*)$", re.IGNORECASE | re.MULTILINE)
SIZE_W = re.compile(r"\bW=\S+", re.IGNORECASE)
SIZE_L = re.compile(r"\bL=\S+", re.IGNORECASE)
KIT_WORD = re.compile(rf"\b{KIT}\b", re.IGNORECASE)


class StatedError(Exception):
    """The netlist has no diffusion resistor to mismatch, or one that the rewrite cannot read."""


def with_stated_mismatch(text):
    """The netlist with every res_generic_nd instance given the stated mismatch, and the wrapper appended."""
    count = len(KIT_WORD.findall(text))
    if count == 0:
        raise StatedError(f"the netlist has no {KIT} instance")

    # Swap the model of every instance, each of which must give its W and L
    def swap(match):
        if not (SIZE_W.search(match[2]) and SIZE_L.search(match[2])):
            raise StatedError(f"a {KIT} instance without W or L: {match[0].strip()}")
        return f"{match[1]}{WRAPPER}{match[2]}"

    rewritten, found = INSTANCE.subn(swap, text)
    if found != count:
        raise StatedError(f"{count - found} of the {count} {KIT} instances are not on a four-node X line")
    return rewritten.rstrip("\n") + "\n" + SUBCIRCUIT
