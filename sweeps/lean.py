"""Threshold draws of the ring's devices in each seed of an offset run, and the pre-trim offset regressed on them."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
STAGE = re.compile(r"^x([ic])(\d)_(pu|nd|ns)$")
DELVTO = re.compile(r"^@m\.xepc\.(x\w+)\.\w+\[delvto\] = (\S+)$", re.IGNORECASE)

# device groups, each an inp-side mean less an inm-side mean
GROUPS = ("nfet_limiter", "pfet_limiter", "pfet_switch", "nfet_switch")


class ListingError(RuntimeError):
    pass


def ring_devices(netlist):
    """Limiters and switches of the ring in the epc subcircuit: name -> (group, side)."""
    devices, inside = {}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "epc"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        kind = "pfet" if "pfet" in model else "nfet"
        if gate in ("inp", "inm"):
            devices[words[0].lower()] = (f"{kind}_limiter", gate)
            continue
        stages = [STAGE.match(node) for node in (drain, source)]
        stage = next((match for match in stages if match), None)
        if stage is None or gate == "start" or "lvt" in model or gate in ("vss", "vdd"):
            continue
        # even ring positions take inp, odd ones inm
        devices[words[0].lower()] = (f"{kind}_switch", "inp" if int(stage[2]) % 2 == 0 else "inm")
    counts = {(group, side): 0 for group in GROUPS for side in ("inp", "inm")}
    for key in devices.values():
        counts[key] += 1
    if any(count == 0 for count in counts.values()):
        raise ListingError(f"{netlist}: a device group is empty {counts}")
    return devices


def listing_deck(deck, devices):
    """The run's own deck, parsed only, printing each device's threshold draw."""
    text = Path(deck).read_text()
    end = text.lower().rindex(".end")
    # the kit wraps each MOSFET in a subcircuit whose device is named m plus the model
    probes = [f"@m.xepc.{name}.m{model}[delvto]" for name, model in devices]
    lines = [".control"] + [f"print {probe}" for probe in probes] + [".endc", ".end"]
    return text[:end] + "\n".join(lines) + "\n"


def draws(folder, devices):
    """delvto of every listed device in one sample folder, in volts."""
    deck = folder / "offset.sp"
    listing = folder / "lean" / "listing.sp"
    listing.parent.mkdir(exist_ok=True)
    (listing.parent / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    listing.write_text(listing_deck(deck, devices))
    done = subprocess.run(["ngspice", "-b", listing.name], cwd=listing.parent, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    found = {}
    for line in done.stdout.splitlines():
        match = DELVTO.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name, _ in devices if name not in found]
    if missing:
        raise ListingError(f"{listing}: no delvto printed for {', '.join(missing[:5])}")
    return found


def pretrim(folder):
    log = folder / "command.log"
    values = [match[2] for line in log.read_text(errors="replace").splitlines()
              if (match := FIGURE.match(line)) and match[1] == "pretrim_offset_mv"]
    if len(values) != 1:
        raise ListingError(f"{log} printed pretrim_offset_mv {len(values)} times")
    return float(values[0])


def differences(devices, found):
    """Mean threshold of each group's inp devices less that of its inm devices, in mV."""
    result = {}
    for group in GROUPS:
        sides = {side: [found[name] for name, key in devices.items() if key == (group, side)] for side in ("inp", "inm")}
        result[group] = (numpy.mean(sides["inp"]) - numpy.mean(sides["inm"])) * 1e3
    return result


def regress(rows):
    """Least-squares weights of the pre-trim offset on the group differences, with intercept and residual rms."""
    matrix = numpy.array([[1.0] + [row[group] for group in GROUPS] for row in rows])
    target = numpy.array([row["pretrim_offset_mv"] for row in rows])
    weights, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ weights
    return weights[0], dict(zip(GROUPS, weights[1:])), float(numpy.sqrt(numpy.mean(residual ** 2)))


def model_names(netlist):
    names = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x"):
            names[words[0].lower()] = words[5].lower()
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("draws", nargs="+", help="LABEL=FOLDER, the --out folder of an offset run with samples")
    parser.add_argument("--csv", type=Path, required=True)
    args = parser.parse_args()

    rows = []
    for item in args.draws:
        label, _, folder = item.partition("=")
        samples = sorted(Path(folder).glob("spec/offset/*_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
        if not samples:
            raise ListingError(f"{folder} holds no offset samples")
        for sample in samples:
            # the bench's deck includes signoff's header and then its cell netlist
            netlist = (sample / "offset.sp").read_text().splitlines()[2].split()[1]
            devices = ring_devices(netlist)
            models = model_names(netlist)
            found = draws(sample, [(name, models[name]) for name in devices])
            row = {"draw": label, "sample": int(sample.name.split("_")[-1]), "pretrim_offset_mv": pretrim(sample)}
            row.update(differences(devices, found))
            rows.append(row)

    with args.csv.open("w", newline="") as file:
        writer = csv.DictWriter(file, ["draw", "sample", "pretrim_offset_mv", *GROUPS])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value) for key, value in row.items()})

    intercept, weights, rms = regress(rows)
    for item in args.draws:
        label, _, folder = item.partition("=")
        print(f"{label}: the offset runs in {folder}")
    print()
    print("| draw | seeds | mean pre-trim offset (mV) | mean nfet limiter difference, inp less inm (mV) |")
    print("|---|---|---|---|")
    for label in dict.fromkeys(row["draw"] for row in rows):
        chosen = [row for row in rows if row["draw"] == label]
        print(f"| {label} | {len(chosen)} | {numpy.mean([row['pretrim_offset_mv'] for row in chosen]):+.2f} "
              f"| {numpy.mean([row['nfet_limiter'] for row in chosen]):+.2f} |")
    print()
    print(f"Pre-trim offset regressed on the inp-less-inm threshold differences of {len(rows)} seeds:")
    print()
    print("| term | weight |")
    print("|---|---|")
    print(f"| intercept | {intercept:+.2f} mV |")
    for group in GROUPS:
        print(f"| {group.replace('_', ' ')} | {weights[group]:+.2f} mV/mV |")
    print(f"| residual rms | {rms:.2f} mV |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ListingError, OSError, IndexError, subprocess.TimeoutExpired) as error:
        print(f"lean: {error}", file=sys.stderr)
        sys.exit(1)
