#!/usr/bin/env python3
# ============================================================================
# trim_dac_units.py  Types out the repeated unit devices of trim_dac
# ============================================================================
# Prints the unit lines of trim_dac.spice (diode, reference, bits and sinks),
# one group after another. The rest of that file is hand-written.

UNIT_W, UNIT_L = 0.5, 8
DIODE_UNITS = 22
REFERENCE_UNITS = 8
SINK_UNITS = 15


def mos(name, drain, gate, source, body, model):
    area = round(0.29 * UNIT_W, 4)
    perimeter = round(2 * (UNIT_W + 0.29), 4)
    return (f"{name:<8} {drain:<8} {gate:<6} {source:<8} {body:<5} sky130_fd_pr__{model} "
            f"w={UNIT_W} l={UNIT_L} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}")


def pfet(name, drain):
    return mos(name, drain, "IBU", "VDDA", "VDDA", "pfet_01v8_lvt")


def nfet(name, drain):
    return mos(name, drain, "NBIAS", "VSSA", "VSSA", "nfet_01v8_lvt")


def unit_lines():
    lines = [pfet(f"XMD{index}", "IBU") for index in range(1, DIODE_UNITS + 1)]
    lines += [pfet(f"XMR{index}", "NBIAS") for index in range(1, REFERENCE_UNITS + 1)]
    lines += [nfet(f"XMN{index}", "NBIAS") for index in range(1, REFERENCE_UNITS + 1)]
    for bit in range(5):
        lines += [pfet(f"XMB{bit}_{index}", f"BIT{bit}") for index in range(1, 2 ** bit + 1)]
    for side in "AB":
        lines += [nfet(f"XMS{side}{index}", f"TRIM{side}") for index in range(1, SINK_UNITS + 1)]
    return lines


if __name__ == "__main__":
    print("\n".join(unit_lines()))
