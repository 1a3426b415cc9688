"""Deliberate test faults in copies of a CDL netlist's text, for the LVS gates' must-fail cases.

Each takes the text and returns a changed copy; the file it was read from is not changed.
"""
import re

from zith import rules


def first_device_narrower(cdl_text: str) -> str:
    """Deliberate test fault: the CDL with its first MOSFET one manufacturing-grid step narrower."""
    device = next(line.split()[0] for line in cdl_text.splitlines() if line[:1].upper() == "M")
    return _change_device_width(cdl_text, device, f"{_device_width_nm(cdl_text, device) - rules.nm('grid')}n")


def swap_inputs(cdl_text: str, pin_a: str, pin_b: str) -> str:
    """Deliberate test fault: the CDL with nets pin_a and pin_b exchanged at every device terminal
    (the subcircuit header keeps them)."""
    swap = {pin_a: pin_b, pin_b: pin_a}
    lines = []
    for line in cdl_text.splitlines():
        words = line.split()
        if words and words[0][0] not in ".*+":
            words = [words[0]] + [w if "=" in w else swap.get(w, w) for w in words[1:]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def _change_device_width(cdl_text: str, device: str, new_w: str) -> str:
    """The CDL with device `device` (e.g. 'MN0') given width new_w (e.g. '640.00n')."""
    pattern = re.compile(rf"^({re.escape(device)}\s.*?\bw=)(\S+)", re.IGNORECASE | re.MULTILINE)
    text, n = pattern.subn(lambda m: m.group(1) + new_w, cdl_text)
    if n != 1:
        raise ValueError(f"device {device} with a w= parameter found {n} times, expected once")
    return text


def _device_width_nm(cdl_text: str, device: str) -> int:
    """The w= of one device in nm ('740.00n' -> 740, '1.12u' -> 1120)."""
    m = re.search(rf"^{re.escape(device)}\s.*?\bw=([0-9.]+)([unm]?)", cdl_text, re.IGNORECASE | re.MULTILINE)
    if not m:
        raise ValueError(f"no device {device} with a w= parameter")
    scale = {"u": 1000.0, "n": 1.0, "m": 1e6, "": 1e9}[m.group(2).lower()]
    return int(round(float(m.group(1)) * scale))
