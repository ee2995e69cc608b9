# Schematic netlister
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def cdac_lines(array, cell="sar10_cdac"):
    ports = array.ports()
    lines = [f"* {cell}: merged capacitor DAC array, written by drover build from the array description",
             f".subckt {cell} " + " ".join(ports)]
    for half in array.halves:
        for unit in sorted(half.units, key=lambda u: (u.row, u.col)):
            # Write the top plate first, as the kit's model and the extraction expect
            lines.append(f"X{unit.name} {unit.top} {unit.bottom} {MIM} w={_number(unit.w_um)} l={_number(unit.l_um)}")
    lines.append(f".ends {cell}")
    return lines


def write_cdac(array, path, cell="sar10_cdac"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(cdac_lines(array, cell)) + "\n")
    return path
