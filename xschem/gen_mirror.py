#!/usr/bin/env python3
"""Type out the weight mirror array: its sheet, the placement that its layout script draws, and its unit counts."""
import argparse
import sys

PFET_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
ROLES = {
    "ptat.MPB": "core mirror, reference of the PTAT weights",
    "ptat.MPA": "core mirror, A side",
    "sum.M3": "PTAT copy into the sum",
    "sum.M9": "PTAT copy into the replica",
    "trim.MPR": "PTAT copy for the DAC replica",
    "ctat.M1": "PTAT bias of Q1",
    "nl.M1": "PTAT bias of M8",
    "ctat.M18": "R2 driver, reference of the CTAT weights",
    "ctat.M22": "R2 driver, reference of the CTAT weights",
    "sum.M1": "CTAT copy into the sum",
    "sum.M7": "CTAT copy into the replica",
    "nl.M10": "pg_nl diode side, reference of the nonlinear weights",
    "sum.M2": "nonlinear copy into the sum",
    "sum.M8": "nonlinear copy into the replica",
}


class Device:
    def __init__(self, text):
        form = "LEAF.DEVICE:GATE:DRAIN:UNITS[:WIDTH[:STACK]]"
        fields = text.split(":")
        if not 4 <= len(fields) <= 6:
            raise SystemExit(f"device {text!r} is not {form}")
        try:
            name, self.gate, self.drain, units = fields[:4]
            self.leaf, self.device = name.split(".")
            self.units = int(units)
            self.width = float(fields[4]) if len(fields) > 4 and fields[4] else None
            self.stack = int(fields[5]) if len(fields) > 5 else 1
        except ValueError:
            raise SystemExit(f"device {text!r} is not {form}")
        if self.units < 1:
            raise SystemExit(f"device {text!r} needs a unit")
        if self.width is not None and self.width <= 0:
            raise SystemExit(f"device {text!r} needs a positive width")
        if self.stack < 1:
            raise SystemExit(f"device {text!r} needs a stack of at least one device")
        self.name = f"{self.leaf}.{self.device}"
        self.label = f"{self.leaf}_{self.device}"
        self.places = self.units * self.stack

    def members(self):
        """Place label, source and drain of each device in the unit's stack, from the VDD end.

        The units of a single device share one label and their nets, so they need no names of their own.
        """
        if self.stack == 1:
            return [(self.label, "VDD", self.drain)]
        found = []
        for unit in range(self.units):
            nets = ["VDD"] + [f"{self.label}_{unit + 1}_n{k}" for k in range(1, self.stack)] + [self.drain]
            for k in range(self.stack):
                found.append((f"{self.label}_{unit + 1}{chr(ord('a') + k)}", nets[k], nets[k + 1]))
        return found


# PLACEMENT
def places_from_centre(rows, columns):
    """Places column by column from the centre outwards, left before right, bottom to top."""
    centre = (columns - 1) / 2
    places = [(row, column) for column in range(columns) for row in range(rows)]
    return sorted(places, key=lambda place: (abs(place[1] - centre), place[1] > centre, place[0]))


def placement(devices, rows, ring):
    """Rows of device labels, D for a dummy, with a ring of dummies `ring` places wide."""
    total = sum(device.places for device in devices)
    columns = -(-total // rows)

    # Odd units go in a middle column of their own, so that the places left for the
    # pairs stay mirrored about the centre.
    if columns % 2 == 0 and any(device.places % 2 for device in devices):
        columns += 1
    grid = [[None] * columns for _ in range(rows)]
    order = places_from_centre(rows, columns)

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    def free(place):
        return grid[place[0]][place[1]] is None

    def put(place, label):
        grid[place[0]][place[1]] = label

    # Spare places become dummies at the outer end, in mirrored pairs.
    spare = rows * columns - total
    for place in reversed(order):
        if spare == 0:
            break
        if free(place):
            put(place, "D")
            spare -= 1
            if spare and free(mirror(place)):
                put(mirror(place), "D")
                spare -= 1

    # A device's odd unit takes the next free place from the centre, in list order,
    # so that a weight's reference and its copy sit side by side.
    singles = [device.label for device in devices if device.places % 2]
    for label, place in zip(singles, [place for place in order if free(place)]):
        put(place, label)

    # Pairs of units on a place and its mirror, one device at a time in list order,
    # which puts the centroid of every even device on the centre.
    pairs = {device.label: device.places // 2 for device in devices}
    queue = []
    while any(pairs.values()):
        for device in devices:
            if pairs[device.label]:
                queue.append(device.label)
                pairs[device.label] -= 1
    queue.reverse()
    for place in order:
        twin = mirror(place)
        if queue and twin != place and free(place) and free(twin):
            label = queue.pop()
            put(place, label)
            put(twin, label)

    # Whatever pair found no mirrored places fills what is left from the centre.
    left = [label for label in reversed(queue) for _ in range(2)]
    for place in order:
        if free(place):
            put(place, left.pop(0))
    if left:
        raise SystemExit(f"{len(left)} units found no place")

    # The devices of a stack take their device's places from the outside in, so that the
    # reference and its copies keep the same order in their stacks.
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for device in devices:
        if device.stack == 1:
            continue
        found = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == device.label]
        found.sort(key=lambda place: (-abs(place[0] - centre[0]) - abs(place[1] - centre[1]), place))
        for place, (label, source, drain) in zip(found, device.members()):
            put(place, label)

    width = columns + 2 * ring
    edge = [["D"] * width for _ in range(ring)]
    return edge + [["D"] * ring + row + ["D"] * ring for row in grid] + [list(row) for row in edge]


def ports(devices):
    """VDD, the gates and the drains, each in alphabetical order, so that the list order moves no port."""
    return ["VDD"] + sorted({device.gate for device in devices}) + sorted({device.drain for device in devices})


def device_width(device, width):
    return width if device.width is None else f"{device.width:g}"


def dummy_width(devices, width):
    """The widest device in the array, so that the widest units see their own width at the edge."""
    return f"{max([float(width)] + [device.width for device in devices if device.width]):g}"


def write_plan(path, grid, devices, width, length):
    lines = ["# Generated by xschem/gen_mirror.py from the device list in the Makefile",
             f"set unit_w {width}", f"set unit_l {length}", "set ports {" + " ".join(ports(devices)) + "}",
             "set devices {"]
    for device in devices:
        for label, source, drain in device.members():
            nets = f"{device.gate} {drain} {device_width(device, width)}" + ("" if source == "VDD" else f" {source}")
            lines.append(f"  {label} {{{nets}}}")
    lines += ["}", "set plan {"]
    lines += ["  {" + " ".join(row) + "}" for row in grid]
    lines.append("}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_units(path, devices):
    """Unit count of each gate and drain, for the testbench's ratios."""
    counts = {}
    for device in devices:
        key = f"units_{device.gate}_{device.drain}"
        counts[key] = counts.get(key, 0) + device.units
    lines = ["* Generated by xschem/gen_mirror.py from the device list in the Makefile"]
    lines += [f".csparam {key} = {count}" for key, count in counts.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# SHEET
class Sheet:
    def __init__(self, width, length):
        self.width, self.length = width, length
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {Generated by xschem/gen_mirror.py from the device list in the Makefile} -200 -600 0 0 0.3 0.3 {}"]
        self.label = 0

    def pin_label(self, x, y, net, flip=0):
        self.label += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, index, name):
        self.lines.append(f"C {{devices/iopin.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
        self.pin_label(-200, index * 40, name, 1)

    def pfet(self, name, x, y, gate, drain, reason, width=None, source="VDD"):
        attributes = "\n".join([
            f"name={name}", f"W={width or self.width}", f"L={self.length}", "nf=1", "mult=1",
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0", "model=pfet_01v8_lvt", "spiceprefix=X"])
        self.lines.append(f"C {{sky130_fd_pr/pfet_01v8_lvt.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in {"D": drain, "G": gate, "S": source, "B": "VDD"}.items():
            dx, dy = PFET_PINS[pin]
            self.pin_label(x + dx, y + dy, net)
        if reason:
            self.text(x + 40, y - 10, reason)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def write_sheet(path, devices, dummies, width, length):
    sheet = Sheet(width, length)
    for index, name in enumerate(ports(devices)):
        sheet.port(index, name)
    sheet.text(0, -200, f"Every unit is W={width} L={length}, large for matching at about 1 uA a unit; "
                        "W and L grow together to keep the copies' headroom", 0.25)
    y = 0
    for device in devices:
        role = ROLES.get(device.name, f"{device.gate} unit")
        drawn = "" if device.width is None else f", W={device_width(device, width)}"
        if device.stack == 1:
            for k in range(device.units):
                reason = f"{device.name}, {device.units} units{drawn}, {role}" if k == 0 else f"as {device.label}_1"
                sheet.pfet(f"M{device.label}_{k + 1}", 400 * k, y, device.gate, device.drain, reason,
                           device_width(device, width))
            y += 140
            continue
        for unit in range(device.units):
            members = device.members()[unit * device.stack:(unit + 1) * device.stack]
            for k, (label, source, drain) in enumerate(members):
                if unit == 0 and k == 0:
                    reason = (f"{device.name}, {device.units} units{drawn}, each {device.stack} in series "
                              f"for 1/{device.stack} of the sigma at the same Vdsat, {role}")
                else:
                    reason = ""
                sheet.pfet(f"M{label}", 400 * k, y, device.gate, drain, reason, device_width(device, width), source)
            y += 140
    sheet.text(0, y - 60, "DUMMIES", 0.3)
    for k in range(dummies):
        sheet.pfet(f"MD{k + 1}", 200 * (k % 12), y + 40 + 140 * (k // 12), "VDD", "VDD", "dummy" if k == 0 else "",
                   dummy_width(devices, width))
    sheet.write(path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--width", type=float, default=8.0, help="unit width in um")
    parser.add_argument("--length", type=float, default=20.0, help="unit length in um")
    parser.add_argument("--rows", type=int, default=2, help="rows of weight units, inside the dummy ring")
    parser.add_argument("--ring", type=int, default=1, help="width of the dummy ring in units")
    parser.add_argument("--devices", nargs="+", required=True, metavar="LEAF.DEVICE:GATE:DRAIN:UNITS[:WIDTH[:STACK]]",
                        help="WIDTH in um replaces the unit width for that device's units (empty keeps it), "
                             "and each unit is STACK such devices in series")
    parser.add_argument("sheet")
    parser.add_argument("plan")
    parser.add_argument("units")
    args = parser.parse_args(argv)
    if args.rows < 1 or args.ring < 1:
        raise SystemExit("the array needs a row and a dummy ring")
    devices = [Device(text) for text in args.devices]
    if len({device.name for device in devices}) != len(devices):
        raise SystemExit("a device is listed twice")

    def number(value):
        return f"{value:g}"

    grid = placement(devices, args.rows, args.ring)
    dummies = sum(row.count("D") for row in grid)
    write_sheet(args.sheet, devices, dummies, number(args.width), number(args.length))
    write_plan(args.plan, grid, devices, number(args.width), number(args.length))
    write_units(args.units, devices)


if __name__ == "__main__":
    main(sys.argv[1:])
