# Schematic netlister
from pathlib import Path

from drover import switchbank
from drover.structure import net_name

MIM = "sky130_fd_pr__cap_mim_m3_1"


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def device_line(device):
    line = (f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
            f"w={_number(device.w_um / device.fingers)} l={_number(device.l_um)}")
    return line + (f" m={device.fingers}" if device.fingers > 1 else "")


def cdac_lines(array, bank=None, cell="sar10_cdac"):
    bank = bank or switchbank.build_bank(array)
    lines = [f"* {cell}: merged capacitor DAC with its switches, written by drover build from the array description",
             f".subckt {cell} " + " ".join(switchbank.PORTS)]

    # Capacitor array, the termination's bottom plate tied to VCM
    tied = {net_name(half.side, "term"): "VCM" for half in array.halves}
    for half in array.halves:
        for unit in sorted(half.units, key=lambda u: (u.row, u.col)):
            # Write the top plate first, as the kit's model and the extraction expect
            bottom = tied.get(unit.bottom, unit.bottom)
            lines.append(f"X{unit.name} {unit.top} {bottom} {MIM} w={_number(unit.w_um)} l={_number(unit.l_um)}")

    # Switches and drivers
    for device in bank.devices():
        lines.append(device_line(device))
    lines.append(f".ends {cell}")
    return lines


def write_cdac(array, path, bank=None, cell="sar10_cdac"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(cdac_lines(array, bank, cell)) + "\n")
    return path
