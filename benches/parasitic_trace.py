"""Traces the extracted test column's offset to its wiring capacitances by edited copies of the
extracted netlist, each run through the offset bench's nominal point and fixed Monte Carlo samples."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "offset.py"
SLICES = (1, 8, 15)

# net groups inside a slice, by the name under its prefix xkNN_
SLICE_GROUPS = {
    "input": ("top", "dummy"),
    "g1": ("xc_g1p", "xc_g1m"),
    "o1": ("xc_o1p", "xc_o1m"),
    "bleed1": ("xc_s1_bd_p", "xc_s1_bd_m"),
    "eload1": ("xc_s1_es_p", "xc_s1_es_m"),
    "tail1": ("xc_s1_tail",),
    "g2": ("xc_g2p", "xc_g2m"),
    "o2": ("xc_o2p", "xc_o2m"),
    "bleed2": ("xc_s2_bd_p", "xc_s2_bd_m"),
    "eload2": ("xc_s2_es_p", "xc_s2_es_m"),
    "tail2": ("xc_s2_tail",),
    "latch": ("xc_xl_ldp", "xc_xl_ldm", "xc_xl_lxp", "xc_xl_lxm", "xc_xl_lt", "xc_xl_set", "xc_xl_reset",
              "xc_xl_h_q_mid", "xc_xl_h_qb_mid"),
}
# the array's bottom plates: one net for each bit, and nh and nl for the halves switched to VHI and VLO
BOTTOM = re.compile(r"^(n\d+|nh|nl)$")
CONTROLS = ("acq", "acqb", "step1", "step1b", "step2", "step2b", "rst", "rstb", "fb1", "fb1b", "fb2", "fb2b",
            "eq1", "eq1b", "eq2", "eq2b", "strobe")
GROUND = ("vss", "0")
SUPPLY = ("vdd",)
BIAS = ("vbp", "vbn", "ibias")
STRING = re.compile(r"^(tk|tm|vhi|vlo|vin)\d\d$")
OUTPUTS = re.compile(r"^(out|outb)\d\d$")
CLASSES = {
    "stage1": ("g1", "o1", "bleed1", "eload1", "tail1"),
    "stage2": ("g2", "o2", "bleed2", "eload2", "tail2"),
    "comparator": ("g1", "o1", "bleed1", "eload1", "tail1", "g2", "o2", "bleed2", "eload2", "tail2", "latch"),
    "slice": ("input", "bottom"),
    "supplies": ("ground", "supply", "bias"),
}
GLOBAL_GROUPS = ("controls", "ground", "supply", "bias", "string", "outputs")
# mirror images inside a slice; every other net is its own
PAIRS = {"top": "dummy", "xc_g1p": "xc_g1m", "xc_o1p": "xc_o1m", "xc_s1_bd_p": "xc_s1_bd_m", "xc_s1_es_p": "xc_s1_es_m",
         "xc_g2p": "xc_g2m", "xc_o2p": "xc_o2m", "xc_s2_bd_p": "xc_s2_bd_m", "xc_s2_es_p": "xc_s2_es_m",
         "xc_xl_ldp": "xc_xl_ldm", "xc_xl_lxp": "xc_xl_lxm", "xc_xl_set": "xc_xl_reset",
         "xc_xl_h_q_mid": "xc_xl_h_qb_mid"}
MIRROR = PAIRS | {value: key for key, value in PAIRS.items()}
CAPACITOR = re.compile(r"^c\S*$", re.IGNORECASE)
JUNCTION = re.compile(r"(?i)^(ad|as|pd|ps)=")
EDIT = re.compile(r"^(remove|even|keep|junctions):([a-z0-9]+)(?:/([a-z0-9]+))?(?:@([0-9,]+))?$")


class TraceError(Exception):
    pass


def net_group(net: str) -> tuple:
    """The slice (or None) and group of a net of the extracted column."""
    name = net.lower()
    found = re.match(r"^xk(\d\d)_(.+)$", name)
    if found:
        local = found[2]
        if BOTTOM.match(local):
            return int(found[1]), "bottom"
        for group, nets in SLICE_GROUPS.items():
            if local in nets:
                return int(found[1]), group
        raise TraceError(f"net {net}: no group holds {local} inside a slice")
    if name in CONTROLS:
        return None, "controls"
    if name in GROUND:
        return None, "ground"
    if name in SUPPLY:
        return None, "supply"
    if name in BIAS:
        return None, "bias"
    if STRING.match(name):
        return None, "string"
    if OUTPUTS.match(name):
        return None, "outputs"
    raise TraceError(f"net {net}: no group holds it")


def mirror(net: str) -> str:
    """The net's mirror image in the differential layout, in the extracted netlist's spelling."""
    name = net.lower()
    found = re.match(r"^(xk\d\d_)(.+)$", name)
    if found:
        net_group(net)
        image = MIRROR.get(found[2])
        return net if image is None else found[1] + image
    found = OUTPUTS.match(name)
    if found:
        number = name[len(found[1]):]
        other = "outb" if found[1] == "out" else "OUT"
        return other + number
    net_group(net)
    return net


def read_capacitors(text: str, where) -> tuple:
    """The netlist's lines, and for each two-terminal capacitor its line index, terminals and value."""
    lines = text.splitlines()
    capacitors = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not CAPACITOR.match(words[0]):
            continue
        if len(words) != 4:
            raise TraceError(f"{where}, line {index + 1}: a capacitor needs two nets and a value: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise TraceError(f"{where}, line {index + 1}: value {words[3]} is no number") from None
        if not value >= 0:
            raise TraceError(f"{where}, line {index + 1}: value {words[3]} is negative or no number")
        capacitors.append((index, words[0], words[1], words[2], value))
    if not capacitors:
        raise TraceError(f"{where}: no capacitor lines; is it an extracted netlist?")
    return lines, capacitors


def parse_edit(spec: str) -> dict:
    """An edit: action, the group or class of one terminal, optionally of the other, and the slices."""
    found = EDIT.match(spec.strip().lower())
    if not found:
        raise TraceError(f"edit {spec!r}: write remove|even|keep|junctions:GROUP[/GROUP][@K,K]")
    known = set(SLICE_GROUPS) | {"bottom"} | set(CLASSES) | set(GLOBAL_GROUPS) | {"all"}
    for group in filter(None, (found[2], found[3])):
        if group not in known:
            raise TraceError(f"edit {spec!r}: {group} is no group or class ({', '.join(sorted(known))})")
    slices = tuple(int(k) for k in found[4].split(",") if k) if found[4] else ()
    return {"action": found[1], "first": found[2], "second": found[3], "slices": slices, "spec": spec}


def in_group(net: str, name: str) -> bool:
    if name == "all":
        return True
    group = net_group(net)[1]
    return group == name or group in CLASSES.get(name, ())


def selected(edit: dict, a: str, b: str) -> bool:
    """Whether a capacitor between nets a and b falls under the edit."""
    if edit["slices"] and not {net_group(a)[0], net_group(b)[0]} & set(edit["slices"]):
        return False
    first, second = edit["first"], edit["second"]
    if second is None:
        return in_group(a, first) or in_group(b, first)
    return (in_group(a, first) and in_group(b, second)) or (in_group(b, first) and in_group(a, second))


def edited(text: str, edits: list, where="netlist") -> tuple:
    """The netlist with each edit applied in turn, and a count of what each changed. Remove drops
    the selected capacitors; keep drops every other one; even sets each selected capacitor and its
    mirror image to their mean, adding the image where the layout has none; junctions drops the
    diffusion areas and perimeters of each transistor whose drain or source is selected."""
    lines, capacitors = read_capacitors(text, where)
    values = {}
    names = {}
    for index, name, a, b, value in capacitors:
        if a.lower() == b.lower():
            continue
        key = frozenset((a.lower(), b.lower()))
        spelling = {a.lower(): a, b.lower(): b}
        if key in values:
            values[key] = (values[key][0] + value, values[key][1] | spelling)
        else:
            values[key] = (value, spelling)
            names[key] = name
    counts = []
    for edit in edits:
        changed = 0
        if edit["action"] == "junctions":
            for index, line in enumerate(lines):
                words = line.split()
                if not words or not words[0].lower().startswith("x") or not any(JUNCTION.match(w) for w in words):
                    continue
                if len(words) < 6:
                    raise TraceError(f"{where}, line {index + 1}: a transistor needs four nets and a model: {line.strip()}")
                drain, source = words[1], words[3]
                if selected(edit, drain, drain) or selected(edit, source, source):
                    lines[index] = " ".join(w for w in words if not JUNCTION.match(w))
                    changed += 1
        elif edit["action"] in ("remove", "keep"):
            drop = edit["action"] == "remove"
            for key in list(values):
                a, b = sorted(values[key][1].values())
                if selected(edit, a, b) == drop:
                    del values[key]
                    changed += 1
        else:
            done = set()
            for key in list(values):
                if key in done or key not in values:
                    continue
                a, b = sorted(values[key][1].values())
                if not selected(edit, a, b):
                    continue
                images = (mirror(a), mirror(b))
                image = frozenset(net.lower() for net in images)
                done |= {key, image}
                if image == key:
                    continue
                other = values.get(image, (0.0, {net.lower(): net for net in images}))
                mean = (values[key][0] + other[0]) / 2
                values[key] = (mean, values[key][1])
                values[image] = (mean, other[1])
                names.setdefault(image, f"{names[key]}_image")
                changed += 2
        counts.append(changed)
    kept = [line for index, line in enumerate(lines) if index not in {c[0] for c in capacitors}]
    out = [line for line in kept if not re.match(r"(?i)^\.ends\b", line.strip())]
    if len(out) != len(kept) - 1:
        raise TraceError(f"{where}: expected one .ends")
    for key, (value, spelling) in values.items():
        a, b = sorted(spelling.values())
        out.append(f"{names[key]} {a} {b} {value:.6g}")
    out.append(next(line for line in kept if re.match(r"(?i)^\.ends\b", line.strip())))
    return "\n".join(out) + "\n", counts


def conditions(header: Path) -> tuple:
    """Supply and temperature of a signoff run, from its header."""
    try:
        text = header.read_text()
    except OSError as error:
        raise TraceError(f"{header}: unreadable ({error})") from None
    vdd = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    temp = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    try:
        return float(vdd[-1]), float(temp[-1])
    except (IndexError, ValueError):
        raise TraceError(f"{header}: no .param vdd and .temp line with a number") from None


def run_bench(folder: Path, header: Path, netlist: Path, seed, corner: str = "tt") -> dict:
    """One offset bench run in its own folder; the per-slice residuals and the latch's share."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = conditions(header)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=corner, SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_VDD=f"{vdd:g}",
               SIGNOFF_SEED="none" if seed is None else str(seed))
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "bench.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TraceError(f"{folder}: the offset bench failed ({result.stderr.strip().splitlines()[-1:]})")
    try:
        report = json.loads((folder / "offset.json").read_text())["slices"]
        return {k: {"residual_v": report[str(k)]["residual_v"], "latch_v": report[str(k)]["latch_v"],
                    "gain": report[str(k)]["gain"]} for k in SLICES}
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise TraceError(f"{folder}: no readable offset.json ({error})") from None


def summary(nominal: dict, samples: list) -> dict:
    """Per slice: the nominal residual, and the samples' mean and sigma, all in mV."""
    if len(samples) < 2:
        raise TraceError("a sigma needs at least two samples")
    found = {}
    for k in SLICES:
        values = np.array([sample[k]["residual_v"] for sample in samples]) * 1e3
        found[k] = {"nominal_mv": nominal[k]["residual_v"] * 1e3, "latch_mv": nominal[k]["latch_v"] * 1e3,
                    "mean_mv": float(values.mean()), "sigma_mv": float(values.std(ddof=1)),
                    "gain": nominal[k]["gain"]}
    return found


def table(results: dict) -> str:
    head = ["Edit", "Capacitors changed"] + [f"slice {k} {what}" for k in SLICES for what in ("nominal", "mean", "sigma")]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for spec, found in results.items():
        cells = [spec, str(found["changed"])]
        cells += [f"{found['slices'][k][what]:.3f}" for k in SLICES for what in ("nominal_mv", "mean_mv", "sigma_mv")]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff offset run (holding CORNER and CORNER_sample_N)")
    parser.add_argument("edits", nargs="*", help="remove|even|keep:GROUP[/GROUP][@K,K], several joined by +")
    parser.add_argument("--samples", default="1,2,3,4,5,6", help="the run's sample numbers")
    parser.add_argument("--corner", default="tt", help="the run's corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trace")
    args = parser.parse_args(argv)
    try:
        samples = [int(n) for n in args.samples.split(",")]
        cases = {"none": []} | {spec: [parse_edit(part) for part in spec.split("+")] for spec in args.edits}
        nominal = args.corner
        runs = {nominal: None} | {f"{nominal}_sample_{n}": n for n in samples}
        sources = {}
        for name in runs:
            header, netlist = args.run / name / "header.spice", args.run / name / "cells.spice"
            if not header.is_file() or not netlist.is_file():
                raise TraceError(f"{args.run / name}: no header.spice and cells.spice; run signoff sim first")
            sources[name] = (header, netlist.read_text())
        jobs, changed = [], {}
        for spec, edits in cases.items():
            slug = re.sub(r"[^a-z0-9]+", "_", spec.lower()).strip("_")
            for name, seed in runs.items():
                header, text = sources[name]
                out, counts = edited(text, edits, args.run / name / "cells.spice")
                changed[spec] = sum(counts)
                folder = args.out / slug / name
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "cells.spice").write_text(out)
                jobs.append((spec, name, folder, header, seed))
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {(spec, name): pool.submit(run_bench, folder, header, folder / "cells.spice", seed, nominal)
                       for spec, name, folder, header, seed in jobs}
        found = {key: future.result() for key, future in futures.items()}
        results = {spec: {"changed": changed[spec],
                          "slices": summary(found[spec, nominal], [found[spec, name] for name in runs if name != nominal])}
                   for spec in cases}
    except TraceError as error:
        print(f"trace: {error}", file=sys.stderr)
        return 1
    text = table(results)
    (args.out / "trace.md").write_text(text)
    (args.out / "trace.json").write_text(json.dumps(results, indent=1))
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
