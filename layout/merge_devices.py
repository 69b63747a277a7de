"""Merge the parallel MOS fingers of a Magic-extracted netlist into one device each."""

import argparse
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
JUNCTION = ("as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]


def format_value(value):
    return f"{value:.9g}"


def join_continuations(lines, path):
    joined = []
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


class Mos:
    def __init__(self, number, fields):
        if len(fields) < 6:
            raise NetlistError(f"line {number}: MOS device with too few fields")
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5]
        self.params = {}
        for item in fields[6:]:
            key, equals, value = item.partition("=")
            if not equals or not key or not value:
                raise NetlistError(f"line {number}: {self.name}: bad parameter {item!r}")
            self.params[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"line {number}: {self.name}: no {key}")
        self.sizes = {key: parse_value(self.params[key]) for key in ("w", "l")}
        self.sizes["ng"] = parse_value(self.params.get("ng", "1"))
        self.copies = parse_value(self.params.pop("m", "1"))
        if self.copies < 1 or self.copies != int(self.copies):
            raise NetlistError(f"line {number}: {self.name}: m={self.copies:g}")

        # Junctions are summed over every copy and shared out again by m.
        self.junction = {key: parse_value(self.params.get(key, "0")) * self.copies for key in JUNCTION}
        self.other = tuple(sorted((key, value.lower()) for key, value in self.params.items()
                                  if key not in JUNCTION and key not in self.sizes))

    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self):
        # The kit computes the junctions itself when as is zero, so such a device joins only
        # its own kind. The model clips a side wall at zero for each device on its own, so a
        # finger whose perimeter is shorter than its width would not add up: keep it apart.
        given = self.junction["as"] > 1e-50 * self.copies
        finger = self.sizes["w"] / self.sizes["ng"] + 0.1e-6
        if given and min(self.junction["ps"], self.junction["pd"]) < finger * self.copies:
            return (self.name,)
        channel = tuple(sorted((self.drain, self.source)))
        sizes = tuple(round(self.sizes[key] * 1e12) for key in ("w", "l", "ng"))
        return (self.model.lower(), self.gate, self.bulk, channel, sizes, given, self.other)

    def add(self, other):
        swapped = other.drain != self.drain
        for key in JUNCTION:
            if swapped:
                self.junction[key] += other.junction[{"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]]
            else:
                self.junction[key] += other.junction[key]
        self.copies += other.copies

    # The copies go into m, never into ng with a summed w. The kit divides the outer gate
    # fringe (cfrw) by ng, so a device of ng fingers keeps the fringe of one finger and
    # would lose 0.1 to 0.2 fF a side for every um of the others.
    def line(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for key, value in self.params.items():
            if key in JUNCTION:
                value = format_value(self.junction[key] / self.copies)
            words.append(f"{key}={value}")
        for key in JUNCTION:
            if key not in self.params and self.junction[key]:
                words.append(f"{key}={format_value(self.junction[key] / self.copies)}")
        if self.copies > 1:
            words.append(f"m={int(self.copies)}")
        return " ".join(words)


def merge(lines, path="netlist"):
    records = join_continuations(lines, path)
    output = []
    groups = {}
    counts = {"mos": 0, "merged": 0, "dropped": 0}
    depth = 0
    saw_subckt = False

    for number, line in records:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if depth:
                raise NetlistError(f"{path}:{number}: nested .subckt")
            depth, saw_subckt, groups = 1, True, {}
        elif head == ".ends":
            if not depth:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            depth = 0
        elif head.startswith("x") and len(words) > 5 and MOS_MODEL.match(words[5].lower()):
            try:
                device = Mos(number, words)
            except NetlistError as error:
                raise NetlistError(f"{path}:{error}") from None
            counts["mos"] += 1
            if device.shorted():
                counts["dropped"] += 1
                continue
            key = device.key()
            if key in groups:
                groups[key].add(device)
                continue
            groups[key] = device
            output.append(device)
            continue
        elif head.startswith("m") and len(words) > 5:
            raise NetlistError(f"{path}:{number}: MOS written as an M card, which is not handled")
        elif head[:1] in ("c", "r"):
            if len(words) != 4:
                raise NetlistError(f"{path}:{number}: {words[0]} is not NAME NODE NODE VALUE")
            parse_value(words[3])
        elif head.startswith("x"):
            named = [index for index, word in enumerate(words) if "=" in word]
            if not named or named[0] < 3 or named != list(range(named[0], len(words))):
                raise NetlistError(f"{path}:{number}: {words[0]} has no model and parameters")
        elif head and head[0] not in "*.":
            raise NetlistError(f"{path}:{number}: unknown card {words[0]!r}")
        output.append(line)

    if not saw_subckt:
        raise NetlistError(f"{path}: no .subckt")
    if depth:
        raise NetlistError(f"{path}: no .ends")
    if not counts["mos"]:
        raise NetlistError(f"{path}: no MOS device")

    text = [item.line() if isinstance(item, Mos) else item for item in output]
    counts["merged"] = sum(isinstance(item, Mos) for item in output)
    return text, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("output", help="merged netlist")
    args = parser.parse_args(argv)

    try:
        with open(args.extracted) as handle:
            lines = handle.readlines()
        text, counts = merge(lines, args.extracted)
    except (OSError, NetlistError) as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"merge_devices: {counts['mos']} MOS in, {counts['dropped']} shorted dropped, "
          f"{counts['merged']} out, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
