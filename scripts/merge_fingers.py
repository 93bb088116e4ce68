#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
UNITS = {"w": "u", "as": "p", "ad": "p", "ps": "u", "pd": "u"}


class NetlistError(ValueError):
    pass


def to_number(word):
    text = word.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"unreadable number {word!r}") from None


def with_suffix(value, suffix):
    if value == 0:
        return "0"
    return f"{value / SUFFIXES[suffix]:.6g}{suffix}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


class Transistor:
    def __init__(self, words):
        self.name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5:
            raise NetlistError(f"{self.name}: expected four nodes and a model")
        self.drain, self.gate, self.source, self.bulk, self.model = nodes
        self.parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.parameters[key.lower()] = value

    def is_dummy(self):
        return len({self.drain.lower(), self.gate.lower(), self.source.lower(), self.bulk.lower()}) == 1

    # Magic measures one side of a device whose drain and source are one net and writes it as ad,
    # and ext2spice then fills as with the whole net's Metal1 area (110 um2 on a memory gate), or with
    # 0 once another device has taken it. A tied device is drawn symmetric, so both sides take ad.
    def mend_tied_junction(self):
        if self.drain.lower() == self.source.lower() and "ad" in self.parameters:
            self.parameters["as"] = self.parameters["ad"]
            self.parameters["ps"] = self.parameters.get("pd", "0")

    def key(self):
        fixed = tuple(sorted((key, value.lower()) for key, value in self.parameters.items() if key not in SUMMED))
        channel = frozenset((self.drain.lower(), self.source.lower()))
        return (self.model.lower(), channel, self.gate.lower(), self.bulk.lower(), fixed)

    def value(self, key):
        if key == "ng":
            return float(self.parameters.get("ng", "1"))
        return to_number(self.parameters.get(key, "0"))

    # The merged device takes one mismatch draw for its whole area, as the schematic's ng device does.
    # Magic gives a shared diffusion's area to one finger and 0 to its neighbour, so the sums are the
    # drawn totals, which the kit's subcircuit then takes as they are.
    def absorb(self, other):
        swapped = other.drain.lower() != self.drain.lower()
        totals = {key: self.value(key) for key in SUMMED}
        for key in SUMMED:
            own = SWAPPED[key] if swapped and key in SWAPPED else key
            totals[own] += other.value(key)
        for key in ("as", "ad", "ps", "pd"):
            if key in self.parameters or key in other.parameters:
                self.parameters[key] = with_suffix(totals[key], UNITS[key])
        self.parameters["w"] = with_suffix(totals["w"], UNITS["w"])
        self.parameters["ng"] = f"{totals['ng']:g}"

    def line(self):
        nodes = " ".join((self.name, self.drain, self.gate, self.source, self.bulk, self.model))
        order = list(self.parameters)
        if "ng" in order and "l" in order:
            order.remove("ng")
            order.insert(order.index("l") + 1, "ng")
        return nodes + " " + " ".join(f"{key}={self.parameters[key]}" for key in order)


class Capacitor:
    def __init__(self, words):
        if len(words) != 4:
            raise NetlistError(f"{words[0]}: expected two nodes and a value")
        self.name, self.plus, self.minus = words[:3]
        self.farads = to_number(words[3])

    def key(self):
        return frozenset((self.plus.lower(), self.minus.lower()))

    def line(self):
        return f"{self.name} {self.plus} {self.minus} {self.farads:.6g}"


def is_mos(words):
    names = [word for word in words[1:] if "=" not in word]
    return words[0][0] in "xX" and bool(names) and names[-1].lower() in MOS_MODELS


def merge(text):
    lines = []
    transistors = {}
    capacitors = {}
    counts = {"mos_before": 0, "dummies": 0, "capacitors_before": 0, "farads": 0.0}

    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            lines.append(line)

        elif is_mos(words):
            counts["mos_before"] += 1
            device = Transistor(words)
            if device.is_dummy():
                counts["dummies"] += 1
                continue
            device.mend_tied_junction()
            key = device.key()
            if key in transistors:
                transistors[key].absorb(device)
            else:
                transistors[key] = device
                lines.append(device)

        elif words[0][0] in "cC":
            capacitor = Capacitor(words)
            counts["capacitors_before"] += 1
            counts["farads"] += capacitor.farads
            key = capacitor.key()
            if key in capacitors:
                capacitors[key].farads += capacitor.farads
            else:
                capacitors[key] = capacitor
                lines.append(capacitor)

        else:
            lines.append(line)

    counts["mos_after"] = len(transistors)
    counts["capacitors_after"] = len(capacitors)
    return [line if isinstance(line, str) else line.line() for line in lines], counts


def main():
    parser = argparse.ArgumentParser(description="Merges the parallel MOS fingers of Magic's flat extraction.")
    parser.add_argument("cells", nargs="+", help="cell names, read from SOURCE/CELL.spice")
    parser.add_argument("--source", type=Path, default=Path("build/extracted"))
    parser.add_argument("--target", type=Path, default=Path("build/merged"))
    args = parser.parse_args()

    args.target.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        source = args.source / f"{cell}.spice"
        try:
            lines, counts = merge(source.read_text())
        except (OSError, NetlistError) as error:
            print(f"merge_fingers: {source}: {error}", file=sys.stderr)
            return 1

        header = f"* {cell}, fingers of {source} merged by scripts/merge_fingers.py"
        if lines and lines[0].startswith("*"):
            lines[0] = header
        else:
            lines.insert(0, header)
        (args.target / f"{cell}.spice").write_text("\n".join(lines) + "\n")
        print(
            f"{cell}: {counts['mos_before']} MOS to {counts['mos_after']} ({counts['dummies']} dummies dropped), "
            f"{counts['capacitors_before']} wiring capacitors to {counts['capacitors_after']}, "
            f"{counts['farads'] * 1e15:.1f} fF"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
