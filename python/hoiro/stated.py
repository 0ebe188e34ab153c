"""Stated mismatch of the diffusion resistors"""

import re

# The kit's res_generic_nd has no mismatch term. The benches give every instance a body
# mismatch of 2.06 %um over the square root of its area, the kit's measured figure for its
# 300 ohm/sq poly body and twice the kit's estimate for its implanted p-well resistor
# (res_iso_pw, 1.0 %um). Contacts get no term. The factor follows mismatch_factor and
# MC_MM_SWITCH, so a copy that holds a cell matched holds these resistors matched too. ngspice
# drops an m on an instance of a subcircuit that wraps another in some decks, so units in
# parallel become one wrapper instance each, and each draws its own factor.
COEFFICIENT = 0.0206
WRAPPER = "hoiro_res_generic_nd_stated"
KIT = "sky130_fd_pr__res_generic_nd"

SUBCIRCUIT = f"""
* res_generic_nd with a stated body mismatch, each instance drawing its own factor
.subckt {WRAPPER} t1 t2 b w=1 l=1
.param stretch = {{1 + {COEFFICIENT}*mismatch_factor*MC_MM_SWITCH*agauss(0, 1, 1)/sqrt(w*l)}}
xbody t1 t2 b {KIT} w={{w}} l={{l*stretch}}
.ends {WRAPPER}
"""

INSTANCE = re.compile(rf"^(X\S+\s+\S+\s+\S+\s+\S+\s+){KIT}(\s.*)$", re.IGNORECASE | re.MULTILINE)
SIZE_W = re.compile(r"\bW=\S+", re.IGNORECASE)
SIZE_L = re.compile(r"\bL=\S+", re.IGNORECASE)
COUNT = re.compile(r"\s(mult|m)=(\S+)", re.IGNORECASE)
KIT_WORD = re.compile(rf"\b{KIT}\b", re.IGNORECASE)


class StatedError(Exception):
    """The netlist has no diffusion resistor to mismatch, or one that the rewrite cannot read."""


def with_stated_mismatch(text):
    """The netlist with every res_generic_nd instance given the stated mismatch, and the wrapper appended."""
    count = len(KIT_WORD.findall(text))
    if count == 0:
        raise StatedError(f"the netlist has no {KIT} instance")

    # Swap the model of every instance, each of which must give its W and L, one line a unit
    def swap(match):
        sizes = match[2]
        if not (SIZE_W.search(sizes) and SIZE_L.search(sizes)):
            raise StatedError(f"a {KIT} instance without W or L: {match[0].strip()}")
        counts = {value for _, value in COUNT.findall(sizes)}
        if len(counts) != 1 or not next(iter(counts)).isdigit() or int(next(iter(counts))) < 1:
            raise StatedError(f"a {KIT} instance without one whole count in mult and m: {match[0].strip()}")
        units = int(next(iter(counts)))
        name, nodes = match[1].split(maxsplit=1)
        sizes = " ".join(COUNT.sub("", sizes).split())
        return "\n".join(f"{name}{'' if units == 1 else f'_{unit}'} {nodes}{WRAPPER} {sizes}" for unit in range(units))

    rewritten, found = INSTANCE.subn(swap, text)
    if found != count:
        raise StatedError(f"{count - found} of the {count} {KIT} instances are not on a four-node X line")
    return rewritten.rstrip("\n") + "\n" + SUBCIRCUIT
