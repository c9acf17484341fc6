from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# CELL PORTS AND DEVICE COUNTS
CELLS = {
    "thicap_gm": ("p n z g bp hi hi_b vdd vss", 12),
    "thicap_rtri": ("z ref vc hi hi_b vdd vss", 4),
    "thicap_buf": ("z w vdd vss", 2),
    "thicap_bias": ("ibias ref range bp vc hi hi_b vdd vss", 10),
    "thicap_servo": ("z ref s ibias bp vc hi hi_b vdd vss", 42),
}


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_netlist(cell):
    path = ROOT / "build" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing, netlist the schematics first"
    text = path.read_text()

    # xschem writes a comment rather than failing when a symbol is not found
    assert "IS MISSING" not in text

    words = statements(text)
    subckts = [line for line in words if line[0].lower() == ".subckt"]
    assert len(subckts) == 1
    ports, count = CELLS[cell]
    assert subckts[0][1] == cell
    assert subckts[0][2:] == ports.split()

    # estimated wire loads (Cw...) are left out of the drawn comparison
    devices = [line for line in words if not line[0].startswith(".") and not line[0].startswith("Cw")]
    assert len(devices) == count
    for device in devices:
        positional = [word for word in device if "=" not in word]
        model = positional[-1]
        assert model.startswith("sg13_hv_") or model in ("cap_cmim", "rppd"), device
        multipliers = [word for word in device if word.lower().startswith("m=")]
        assert all(word == "m=1" for word in multipliers), device
