#!/usr/bin/env python3
import os
import re
import sys

DATA_FILE = "noise2.raw"
TOP = 5
# noise generators inside one device, listed by ngspice beside the device's total
GENERATOR = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|ib|ic|rb|rbi|rc|re)$")


class ContributorError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ContributorError(f"cannot read {path}: {error}") from error
    try:
        start = lines.index("Variables:") + 1
        end = next(k for k in range(start, len(lines)) if lines[k].startswith("Values:"))
    except (ValueError, StopIteration) as error:
        raise ContributorError(f"{path} is not an ascii raw file") from error

    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]) for line in lines[start:end] if line.strip()]
    values = [float(line.split()[-1]) for line in lines[end + 1:] if line.strip()]
    if len(values) != len(names):
        raise ContributorError(f"{path} holds {len(values)} values for {len(names)} vectors")
    return dict(zip(names, values))


def contributors(vectors):
    if "onoise_total" not in vectors:
        raise ContributorError("no onoise_total in the noise plot")
    total = vectors["onoise_total"]
    devices = {}
    for name, value in vectors.items():
        match = re.match(r"onoise_total[._](.+)$", name)
        if match and not GENERATOR.search(match.group(1)):
            devices[match.group(1)] = value
    if not devices or total <= 0:
        raise ContributorError("no device contributions in the noise plot")
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    return total, ranked


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        total, ranked = contributors(load(os.path.join(folder, DATA_FILE)))
    except ContributorError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Device names only, without the model suffix, so that no line reads as a figure
    print(f"Main contributors to {total * 1e6:.1f} uVrms (share of the noise power):")
    for name, value in ranked[:TOP]:
        device = re.sub(r"\.[a-z]sky130_fd_pr__\w+$", "", name)
        print(f"  {device}  {value * 1e6:.2f} uVrms  {100 * value * value / (total * total):.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
