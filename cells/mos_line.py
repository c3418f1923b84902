# ----------------------------------------------------------------------------
# mos_line.py  One MOS instance line for the scripts that type out a netlist
# ----------------------------------------------------------------------------
# Source and drain are each W x 0.29 um of diffusion with 2 (W + 0.29) um of
# perimeter, as in the hand-written cells.
DIFFUSION = 0.29


def mos(name, drain, gate, source, body, model, width, length, note=""):
    area = round(width * DIFFUSION, 4)
    perimeter = round(2 * (width + DIFFUSION), 4)
    line = (f"{name:<7}{drain:<6} {gate:<6} {source:<6} {body:<4} {model:<24} "
            f"w={width:<5g} l={length:<5g} ad={area:<7g} as={area:<7g} "
            f"pd={perimeter:<7g} ps={perimeter:<7g}")
    return line + (f" $ {note}" if note else "")
