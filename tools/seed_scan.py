#!/usr/bin/env python3
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model_params  # noqa: E402
from deck import CHANNEL, FAILURE, FIGURE, LEVELS, Corner, SimulationError  # noqa: E402

BUILD = ROOT / "build" / "seed_scan"
CONFIG = ROOT / "signoff" / "lane.toml"
SCAN_CORNER = "tt_25c"
CORNERS = ["tt_25c", "ss_105c", "ff_0c"]
SEEDS = 40
WORKERS = 2                    # ngspice processes at once
SPREAD = 2.0                   # sigmas
AGREEMENT_MV = 0.3             # scan against the full deck
FAILED_SHARE = 0.1             # of the scanned seeds, at most
ATTEMPTS = 3

COMPARATOR = ["cmp_offset_mv"]
SLICERS = ["slicer_offset_mv", "slicer_fall_offset_mv"]
OFFSETS = COMPARATOR + SLICERS
BLOCKS = {"monitor": COMPARATOR, "dram_rx": SLICERS}


class ScanError(Exception):
    pass


class DeckChanged(ScanError):
    pass


# SCAN DECKS
# Each keeps the title and netlist of its block deck line for line, so ngspice draws every
# threshold offset in the same order under the same seed. Only the analysis is cut short.

MONITOR_SEARCH = """\
.control
* CODE 130 THROUGH THE REFERENCE SWITCH, AS IN THE FULL DECK'S OFFSET SEARCH
let supply = 0
op
set data = $curplot
setplot const
let supply = {$data}.v(vdd)
destroy $data
let k = 0
while k < 9
  alter vbit$&k pulse = [ 0 0 0 20p 20p 1 2 ]
  let k = k + 1
end
alter vbit1 pulse = [ $&supply $&supply 0 20p 20p 1 2 ]
alter vbit7 pulse = [ $&supply $&supply 0 20p 20p 1 2 ]
alter vclock pulse = [ 0 $&supply 0.1n 20p 20p 2n 4n ]

* The full deck reads the ladder's level from its slow DAC transient, 3.6 ns into the code. The
* ladder has settled by then, so an operating point gives the same level.
op
set data = $curplot
setplot const
let reference = {$data}.v(xmon.ref)
destroy $data

* COMPARATOR OFFSET
let below = reference - 0.06
let above = reference + 0.06
let k = 0
while k < 12
  let input = (below + above)/2
  alter vzqref dc = $&input
  tran 2p 0.6n
  let decision = v(out)[length(v(out)) - 1]
  set data = $curplot
  setplot const
  let decision = {$data}.decision
  destroy $data
  if decision gt supply/2
    let above = input
  else
    let below = input
  end
  let k = k + 1
end
let trip = (below + above)/2
let offset = 1000*(trip - reference)
if abs(offset) gt 59
  echo "error: the comparator trip point lies outside the 60 mV search window"
end
echo "cmp_offset_mv = $&offset"
.endc
"""


def split_deck(text, what):
    """Title, netlist lines, the index where the one .control block stood and that block."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not 0 < starts[0] < ends[0]:
        raise ScanError(f"{what}: not one .control block after the title line")
    start, end = starts[0], ends[0]
    return lines[0], lines[1:start] + lines[end + 1:], start - 1, lines[start:end + 1]


def cut_after_offsets(control, names, what):
    """The analysis up to the line that prints the last of the named offsets, then .endc.

    The DRAM receiver's bisection comes early in its deck, so its scan runs the deck's own analysis
    and stops there, and a change to the deck's steps or options reaches the scan as well.
    """
    printed = []
    for name in names:
        lines = [k for k, line in enumerate(control)
                 if re.match(r"^\s*(print|echo)\b", line) and re.search(rf"\b{name}\b", line)]
        if not lines:
            raise ScanError(f"{what}: the analysis prints no {name}")
        printed.append(lines[0])
    return control[:max(printed) + 1] + [".endc"]


def block_source(block):
    return (ROOT / "bench" / "blocks" / f"{block}.sp").read_text()


def scan_body(text, block):
    """The deck after its title, with the block's offset search in place of its analysis."""
    _, netlist, at, control = split_deck(text, block)
    if block == "monitor":
        search = MONITOR_SEARCH.splitlines()
    else:
        search = cut_after_offsets(control, BLOCKS[block], block)
    return "\n".join(netlist[:at] + search + netlist[at:]) + "\n"


def fingerprint(cells):
    """Hash of all that the scan's offsets rest on: both scan decks, the cells and the levels."""
    digest = hashlib.sha256()
    for block in BLOCKS:
        source = block_source(block)
        digest.update((source.splitlines()[0] + "\n" + scan_body(source, block)).encode())
    digest.update(Path(cells).read_bytes())
    for path in LEVELS + CHANNEL:
        digest.update((ROOT / path).read_bytes())
    return digest.hexdigest()[:16]


# CORNER FILES

def spice_init():
    """A start-up file like signoff's: one thread, the kit's FinFET model and the project's root
    as a source path, which the block decks' own includes are relative to."""
    folder = BUILD / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        raise ScanError("PDK_ROOT is not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise ScanError(f"no FinFET model at {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {osdi}",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def cell_netlist(path):
    """The library's cells, each netlist as xschem wrote it, as signoff's cells.spice holds them."""
    library = tomllib.loads(CONFIG.read_text())["library"]
    parts = []
    for cell in library["cells"]:
        source = ROOT / library["schematic"].format(cell=cell)
        if not source.is_file():
            raise ScanError(f"no netlist for cell {cell} at {source}; run make cells")
        parts.append(f"* {cell}\n" + source.read_text())
    path.write_text("".join(parts))


def corner_header(corner, folder):
    """Signoff's header for the corner, from its own run of the short ffe bench."""
    log = folder / "ffe.log"
    with open(log, "w") as out:
        result = subprocess.run(["signoff", "sim", str(CONFIG), "ffe", "--corner", corner], cwd=ROOT,
                                stdout=out, stderr=subprocess.STDOUT)
    deck = ROOT / "build" / "signoff" / "lane.sim.ffe" / "spec" / "ffe" / corner / "run.sp"
    if result.returncode != 0 or not deck.is_file():
        raise ScanError(f"signoff ran no ffe deck at {corner}; see {log}")
    lines = deck.read_text().splitlines()
    end = next((k for k, line in enumerate(lines) if line.strip() == ".include cells.spice"), None)
    if end is None or not any(line.startswith(".option seed=") for line in lines[:end]):
        raise ScanError(f"{deck} has no header before its cells")
    (folder / "header.spice").write_text(f"* {corner}\n" + "\n".join(lines[1:end]) + "\n")


def header_param(header, name):
    match = re.search(rf"(?im)^\.param {name}=([-+0-9.eE]+)\s*$", header)
    if not match:
        raise ScanError(f"the header sets no {name}")
    return match.group(1)


def use_corner(corner):
    """Point the SIGNOFF_* variables at the corner's header and cells and return deck.Corner."""
    files = BUILD / "corners" / corner
    files.mkdir(parents=True, exist_ok=True)
    corner_header(corner, files)
    cell_netlist(files / "cells.spice")
    header = (files / "header.spice").read_text()
    os.environ.update({
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_VDD": header_param(header, "vdd"),
        "SIGNOFF_VDDQ": header_param(header, "vddq"),
        "SIGNOFF_RZQ": header_param(header, "rzq"),
        "SIGNOFF_HEADER": str(files / "header.spice"),
        "SIGNOFF_NETLIST": str(files / "cells.spice"),
        "SIGNOFF_DIR": str(BUILD / corner),
        "SPICE_USERINIT_DIR": str(spice_init()),
    })
    return Corner()


# RUNS
# A deck that ngspice fails on (no solution, an error the deck prints) gives no offsets for its
# seed, and the tables print it as failed. A garbled log stops the tool.

def read_offsets(text, names, what):
    """Each name's one finite value from a deck's log; a name missing, twice or garbled fails."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise SimulationError(f"{what} printed {name} {len(lines)} times, not once")
        match = FIGURE.match(lines[0])
        if not match or not np.isfinite(float(match.group(2))):
            raise SimulationError(f"{what} printed an unreadable {name}: {lines[0].strip()!r}")
        values[name] = float(match.group(2))
    return values


def ngspice_failure(folder, code):
    """Why ngspice failed on the deck in folder, or None."""
    for name in ["run.log", "run.err"]:
        path = folder / name
        if not path.is_file():
            return f"no {name} in {folder}"
        lines = [line for line in path.read_text(errors="replace").splitlines() if FAILURE.search(line)]
        if lines:
            return f"{lines[0].strip()}, see {path}"
    if code != 0:
        return f"exit code {code}, see {folder / 'run.log'}"
    return None


def failed(block):
    return dict.fromkeys(BLOCKS[block], float("nan"))


def run_scan_deck(corner, block, seed):
    """(offsets, CPU seconds, failure or None) of the block's scan deck."""
    folder = BUILD / corner.name / "scan" / f"seed{seed}" / block
    folder.mkdir(parents=True, exist_ok=True)
    title = block_source(block).splitlines()[0]
    (folder / "deck.sp").write_text(corner.head(title, seed) + scan_body(block_source(block), block))
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=notes)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    failure = ngspice_failure(folder, os.waitstatus_to_exitcode(status))
    if failure:
        return failed(block), seconds, failure
    values = read_offsets((folder / "run.log").read_text(errors="replace"), BLOCKS[block],
                          f"{block} scan deck, seed {seed}")
    return values, seconds, None


def run_full_deck(corner, block, seed):
    """(offsets, CPU seconds, failure or None) of the block deck itself through the parameter
    bench's runner, which keeps no CPU time for a failed run."""
    folder = BUILD / corner.name / "full" / f"seed{seed}"
    try:
        run = model_params.run_deck(corner, folder, block, seed)
    except SimulationError as failure:
        return failed(block), 0.0, str(failure)
    text = (run.folder / "run.log").read_text(errors="replace")
    return read_offsets(text, BLOCKS[block], f"{block} deck at {corner.name}, seed {seed}"), run.cpu, None


def unchanged(work, cells, stamp):
    """work, run only while the decks are those the scan was written for."""
    def run(*job):
        if fingerprint(cells) != stamp:
            raise DeckChanged("a block deck, cell or level changed since the scan began")
        return work(*job)
    return run


def run_all(work, jobs):
    """Each job's result, WORKERS decks at once; the first exception stops the rest."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {job: pool.submit(work, *job) for job in jobs}
        try:
            return {job: future.result() for job, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def gather(results):
    """Offsets by the job less its block, CPU minutes and deck count by the job less its seed, and
    the failures."""
    offsets, cpu, failures = {}, {}, []
    for (*key, block, seed), (values, seconds, failure) in results.items():
        offsets.setdefault((*key, seed) if key else seed, {}).update(values)
        minutes, count = cpu.get((*key, block), (0.0, 0))
        cpu[(*key, block)] = (minutes + seconds / 60, count + 1)
        if failure:
            failures.append(f"{' '.join(key)} seed {seed} {block}: {failure}".lstrip())
    return offsets, cpu, failures


# STATISTICS

def spread(values):
    """Mean and sample standard deviation of one offset over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise ScanError("sigma needs three or more finite offsets")
    sigma = float(np.std(values, ddof=1))
    if sigma <= 0:
        raise ScanError("the offsets do not vary over the seeds")
    return float(np.mean(values)), sigma


def statistics(offsets, names):
    """Mean and sigma of each offset over the seeds whose deck gave it."""
    stats = {}
    for name in names:
        values = [offsets[seed][name] for seed in sorted(offsets)]
        stats[name] = spread([value for value in values if np.isfinite(value)])
    return stats


def deviation(value, stats, name):
    mean, sigma = stats[name]
    return (value - mean) / sigma


def beyond(offsets, stats, names):
    """Seeds, lowest first, with one of the named offsets more than SPREAD sigma from its mean."""
    return [seed for seed in sorted(offsets)
            if any(abs(deviation(offsets[seed][name], stats, name)) > SPREAD for name in names)]


def pick(offsets, stats, names, what):
    """The lowest seed beyond SPREAD sigma whose decks all ran, as a train seed needs all of them."""
    seeds = [seed for seed in beyond(offsets, stats, names)
             if all(np.isfinite(offsets[seed][name]) for name in OFFSETS)]
    if not seeds:
        raise ScanError(f"no seed puts the {what} offset beyond {SPREAD:g} sigma")
    return seeds[0]


def cell(value, stats, name):
    if not np.isfinite(value):
        return f"{'failed':>22}"
    return f"{value:9.3f} ({deviation(value, stats, name):+5.2f} sigma)"


def table(offsets, stats):
    lines = ["seed  " + "  ".join(f"{name:>22}" for name in OFFSETS)]
    for seed in sorted(offsets):
        lines.append(f"{seed:4d}  " + "  ".join(cell(offsets[seed][name], stats, name) for name in OFFSETS))
    lines.append("mean  " + "  ".join(f"{stats[name][0]:22.3f}" for name in OFFSETS))
    lines.append("sigma " + "  ".join(f"{stats[name][1]:22.3f}" for name in OFFSETS))
    return "\n".join(lines)


# RESULTS FILE

def write_offsets(path, stamp, offsets):
    rows = [f"# fingerprint {stamp}", "seed " + " ".join(OFFSETS)]
    rows += [f"{seed} " + " ".join(f"{offsets[seed][name]:.9g}" for name in OFFSETS) for seed in sorted(offsets)]
    path.write_text("\n".join(rows) + "\n")


def read_scan(path, stamp):
    """The scan's offsets by seed, if the file was written for the same netlists."""
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != f"# fingerprint {stamp}" or lines[1].split() != ["seed"] + OFFSETS:
        return None
    offsets = {}
    for line in lines[2:]:
        fields = line.split()
        if len(fields) != len(OFFSETS) + 1:
            raise ScanError(f"{path}: unreadable row {line!r}")
        offsets[int(fields[0])] = dict(zip(OFFSETS, map(float, fields[1:])))
    return offsets


# STEPS

def scan(count):
    corner = use_corner(SCAN_CORNER)
    stamp = fingerprint(corner.netlist)
    path = BUILD / f"scan_{SCAN_CORNER}.txt"
    offsets = read_scan(path, stamp)
    if offsets is not None and sorted(offsets) == list(range(1, count + 1)):
        print(f"# scan of seeds 1 to {count} read from {path}, written for the same decks")
    else:
        jobs = [(block, seed) for seed in range(1, count + 1) for block in BLOCKS]
        work = unchanged(lambda block, seed: run_scan_deck(corner, block, seed), corner.netlist, stamp)
        results = run_all(work, jobs)
        if fingerprint(corner.netlist) != stamp:
            raise DeckChanged("a block deck, cell or level changed during the scan")
        offsets, cpu, failures = gather(results)
        write_offsets(path, stamp, offsets)
        for (block,), (minutes, decks) in cpu.items():
            print(f"# {block} scan decks: {minutes:.1f} CPU min for {decks} seeds")
        for failure in failures:
            print(f"# failed: {failure}")
    stats = statistics(offsets, OFFSETS)
    print(f"# schematic, {SCAN_CORNER}, scan decks of seeds 1 to {count}")
    print(table(offsets, stats))
    for name in OFFSETS:
        print(f"{name.removesuffix('_mv')}_sigma_mv = {stats[name][1]:.4g}")
    lost = sum(not all(np.isfinite(list(row.values()))) for row in offsets.values())
    print(f"failed_seeds = {lost}")
    if lost > FAILED_SHARE * count:
        raise ScanError(f"the decks failed on {lost} of {count} seeds")
    comparator = pick(offsets, stats, COMPARATOR, "comparator")
    slicer = pick(offsets, stats, SLICERS, "slicer")
    print(f"cmp_seed = {comparator}")
    print(f"slicer_seed = {slicer}")
    return offsets, stats, comparator, slicer, stamp


def corners(offsets, stats, comparator, slicer, stamp):
    seeds = sorted({1, comparator, slicer})
    if len(seeds) < 2:
        seeds.append(2)
    chosen = {name: use_corner(name) for name in CORNERS}
    jobs = [(name, block, seed) for name in CORNERS for seed in seeds for block in BLOCKS]
    cells = chosen[SCAN_CORNER].netlist
    work = unchanged(lambda name, block, seed: run_full_deck(chosen[name], block, seed), cells, stamp)
    results = run_all(work, jobs)
    if fingerprint(cells) != stamp:
        raise DeckChanged("a block deck, cell or level changed during the corner runs")
    found, cpu, failures = gather(results)
    for (name, block), (minutes, decks) in cpu.items():
        print(f"# {block} decks at {name}: {minutes:.1f} CPU min for {decks} seeds, failed runs not counted")
    problems = [f"failed: {failure}" for failure in failures]

    # OFFSETS AT EACH CORNER
    print(f"# schematic, full monitor and dram_rx decks; sigma is the scan's at {SCAN_CORNER}")
    print("corner    seed  " + "  ".join(f"{name:>22}" for name in OFFSETS))
    for name in CORNERS:
        for seed in seeds:
            row = found[(name, seed)]
            print(f"{name:8s}  {seed:4d}  " + "  ".join(cell(row[offset], stats, offset) for offset in OFFSETS))

    # SCAN AGAINST THE FULL DECKS
    typical = {seed: found[(SCAN_CORNER, seed)] for seed in seeds}
    differences = [abs(typical[seed][name] - offsets[seed][name]) for seed in seeds for name in OFFSETS]
    differences = [value for value in differences if np.isfinite(value)]
    if differences:
        print(f"scan_full_difference_mv = {max(differences):.4g}")
    if len(differences) < 2 * len(OFFSETS):
        problems.append(f"fewer than two seeds compare the scan with the full decks at {SCAN_CORNER}")
    elif max(differences) > AGREEMENT_MV:
        problems.append(f"the scan and full decks differ by {max(differences):.3g} mV at {SCAN_CORNER}")
    if comparator not in beyond(typical, stats, COMPARATOR):
        problems.append(f"the full deck puts seed {comparator}'s comparator offset within {SPREAD:g} sigma")
    if slicer not in beyond(typical, stats, SLICERS):
        problems.append(f"the full deck puts seed {slicer}'s slicer offsets within {SPREAD:g} sigma")
    for problem in problems:
        print(f"# {problem}")
    if problems:
        raise ScanError(f"{len(problems)} problems with the seeds at the corners, listed above")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", nargs="?", choices=["scan", "all"], default="all")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    if shutil.which("ngspice") is None or shutil.which("signoff") is None:
        raise ScanError("ngspice and signoff must be on the PATH")
    # A change to the decks during a run starts the scan again, a few times at most.
    for _ in range(ATTEMPTS):
        try:
            found = scan(arguments.seeds)
            if arguments.step == "all":
                corners(*found)
            return
        except DeckChanged as change:
            print(f"# {change}; starting again", flush=True)
    raise ScanError(f"the decks changed during each of {ATTEMPTS} runs")


if __name__ == "__main__":
    try:
        main()
    except (ScanError, SimulationError, OSError) as failure:
        print(f"seed scan failed: {failure}", file=sys.stderr)
        sys.exit(1)
