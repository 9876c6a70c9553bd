#!/usr/bin/env python3

import concurrent.futures
import os
import re
import subprocess
import sys

import offset
import sampler_fit
import windows
from samples import SampleError, print_figures

CODES = range(8)
UNIT_F = 0.25e-12
# reference on e0 and on e1 in nominal Cs, and the shares read on each
SHARE_RUNS = ((3.0, 8), (1.5, 7))
SCANS_PF = [(10, 15, 20), (25, 30, 35), (40, 45, 50)]
SWEEP_PF = [panel for scan in SCANS_PF for panel in scan]
SWEEP_CODE = 2
SEPARATION_STEPS_PF = range(15, 50, 5)
MODEL = "build/model/model_table.vvp"
FAILURE = re.compile(r"timestep too small|^error|simulation\(s\) aborted|doAnalyses", re.IGNORECASE)


# DECKS
# A command bench gets the drawn cells in one netlist, so the blocks that stay schematic
# are read from spice/ and every subcircuit that the netlist defines is dropped from them.

def subcircuit_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def flatten(path, seen=()):
    lines = []
    folder = os.path.dirname(path)
    with open(path) as deck:
        for line in deck:
            fields = line.split()
            if fields and fields[0].lower() == ".include":
                target = os.path.normpath(os.path.join(folder, fields[1].strip("'\"")))
                if target in seen:
                    raise SampleError(f"{path} includes {target} twice")
                lines.extend(flatten(target, seen + (target,)))
            else:
                lines.append(line.rstrip("\n"))
    return lines


def drop_subcircuits(lines, names):
    kept = []
    skipping = False
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and fields[1].lower() in names:
            skipping = True
        elif head == ".ends" and skipping:
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise SampleError("a dropped subcircuit has no .ends")
    return kept


def build_deck(template, header, netlist, root, parameters):
    with open(netlist) as cells:
        provided = subcircuit_names(cells.read())
    lines = flatten(os.path.join(root, template))
    title, body = lines[0], drop_subcircuits(lines[1:], provided)
    body = [line.replace("$ROOT", root) for line in body]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise SampleError(f"{template} does not end with .end")
    overrides = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([title, f".include {header}", f".include {netlist}"]
                     + body[:-1] + overrides + [".end", ""])


def spice_init(pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    # the same bound as the configurations' [spice] init
    lines.append("set xtrtol=1")
    return "\n".join(lines) + "\n"


# RUNS

def run_deck(job):
    name, folder, text, output = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(spice_init(os.environ.get("PDK_ROOT", "/opt/pdk")))
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        failed = [line.strip() for line in log if FAILURE.search(line.strip())]
    if status != 0 or failed:
        raise SampleError(f"run {name} failed (exit {status}): {failed[:1]}")
    path = os.path.join(folder, output)
    if not os.path.exists(path):
        raise SampleError(f"run {name} wrote no {output}")
    with open(path) as samples:
        return samples.readlines()


def worker_count(setting):
    """ngspice runs at a time from MODEL_JOBS, one when it is not set."""
    if setting is None:
        return 1
    try:
        count = int(setting)
    except ValueError:
        count = 0
    if count < 1:
        raise SampleError(f"MODEL_JOBS must be a whole number of runs, not '{setting}'")
    return count


def run_all(jobs, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job[0]: pool.submit(run_deck, job) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


def share_parameters(code):
    """The share deck's code, with the size and share count of each reference."""
    parameters = {"code": code}
    for electrode, (ratio, count) in enumerate(SHARE_RUNS):
        parameters[f"ratio{electrode}"] = ratio
        parameters[f"shares{electrode}"] = count
    return parameters


def run_model(root, parameters):
    arguments = [f"+{name}={value:.6e}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", os.path.join(root, MODEL)] + arguments,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SampleError(f"the model failed: {result.stdout[-300:]}{result.stderr[-300:]}")
    return parse_counts(result.stdout.splitlines())


# FIGURES

def code_field(text):
    value = float(text)
    if not value.is_integer() or value not in CODES:
        raise ValueError
    return int(value)


def check_codes(run, seen, code):
    """The codes that a run decoded from its pins against the code it was given."""
    if not seen:
        raise SampleError(f"{run} printed no code")
    other = sorted(set(seen) - {code})
    if other:
        raise SampleError(f"{run} ran at code {other[0]}, not {code}")


def parse_shares(lines):
    supply = None
    codes = []
    shares = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "supply" and len(fields) == 2:
                supply = float(fields[1])
            elif fields[0] == "share" and len(fields) == 6:
                codes.append(code_field(fields[1]))
                shares.append(tuple(float(value) for value in fields[2:]))
            else:
                raise ValueError
        except ValueError:
            raise SampleError(f"line {number}: cannot read '{line.strip()}'") from None
    if supply is None or supply <= 0:
        raise SampleError("no supply")
    return supply, codes, shares


def share_fit(lines, code):
    """Cs, Cpy and Cpx of one code from its share run, once the run is shown to be at that code."""
    supply, codes, shares = parse_shares(lines)
    check_codes(f"share run of code {code}", codes, code)
    for ratio, count in SHARE_RUNS:
        reference = ratio * UNIT_F * (1 + code)
        found = sum(1 for cref, _, _, _ in shares if abs(cref / reference - 1) < 1e-6)
        if found != count:
            raise SampleError(f"code {code} has {found} shares at {reference * 1e12:.4g} pF, not {count}")
    if len(shares) != sum(count for _, count in SHARE_RUNS):
        raise SampleError(f"code {code} has shares at a reference it did not set")
    return supply, sampler_fit.fit(supply, shares)


def split_scan_codes(lines):
    """The scan's 'code WINDOW CODE' lines apart from the window samples."""
    codes = {}
    samples = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "code":
            samples.append(line)
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            window, seen = int(fields[1]), code_field(fields[2])
        except ValueError:
            raise SampleError(f"cannot read '{line.strip()}'") from None
        if window in codes:
            raise SampleError(f"the code of window {window} is given twice")
        codes[window] = seen
    return codes, samples


def scan_counts(lines, scan):
    """Transistor counts of one scan's panels, each checked against its decisions and its code."""
    codes, samples = split_scan_codes(lines)
    high, runs, _, _, sampled = windows.parse(samples)
    if len(runs) != len(scan):
        raise SampleError(f"the scan of {scan} pF has {len(runs)} windows, not {len(scan)}")
    counts = {}
    for slot, (panel, window) in enumerate(zip(scan, runs)):
        if slot not in codes:
            raise SampleError(f"the {panel} pF window printed no code")
        check_codes(f"the {panel} pF window", [codes[slot]], SWEEP_CODE)
        counts[panel] = windows.registered_count(slot, window, high, sampled, f"the {panel} pF window")[0]
    return counts


def parse_counts(lines):
    """The model's table: 'count CODE CP_PF COUNT' lines, every code and whole Cp."""
    table = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "count":
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            code, panel, count = int(fields[1]), float(fields[2]), int(fields[3])
        except ValueError:
            raise SampleError(f"cannot read '{line.strip()}'") from None
        table[code, round(panel)] = count
    missing = [(code, panel) for code in CODES for panel in range(10, 51) if (code, panel) not in table]
    if missing:
        raise SampleError(f"the model printed no count for code {missing[0][0]} at {missing[0][1]} pF")
    return table


def count_error(model, transistors):
    """Largest count difference between the model at the sweep code and the transistors."""
    if not transistors:
        raise SampleError("no transistor counts")
    return max(abs(model[SWEEP_CODE, panel] - count) for panel, count in transistors.items())


def least_separation(table):
    """For each 5 pF step, the count difference of the best code, least over the steps."""
    return min(max(table[code, panel] - table[code, panel + 5] for code in CODES)
               for panel in SEPARATION_STEPS_PF)


def nominal_parameters(supply):
    """Nominal Cs at every code, no parasitics and no offset."""
    values = {f"cs{code}": UNIT_F * (1 + code) for code in CODES}
    values.update({f"{name}{code}": 0.0 for name in ("cpy", "cpx") for code in CODES})
    values.update({"avdd": supply, "offset": 0.0})
    return values


def parameter_sets(fits, offset_volts, supply):
    nominal = nominal_parameters(supply)
    parasitic = {f"{name}{code}": fits[code][index]
                 for index, name in ((1, "cpy"), (2, "cpx")) for code in CODES}
    measured = {f"cs{code}": fits[code][0] for code in CODES}
    return {
        "ideal": nominal,
        "parasitic": {**nominal, **parasitic},
        "measured": {**nominal, **measured, **parasitic, "offset": offset_volts},
    }


def write_tables(path, tables, transistors):
    with open(path, "w") as out:
        out.write("code,cp_pf,ideal,parasitic,measured,transistors\n")
        for code in CODES:
            for panel in range(10, 51):
                measured = transistors.get(panel, "") if code == SWEEP_CODE else ""
                out.write(f"{code},{panel},{tables['ideal'][code, panel]},"
                          f"{tables['parasitic'][code, panel]},{tables['measured'][code, panel]},{measured}\n")


def command_bench(script):
    """The project's root and the run folder, header and netlist that signoff gives."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        sys.exit(f"{script}: runs as a signoff command bench (SIGNOFF_DIR, _HEADER, _NETLIST)")
    return os.getcwd(), folder, header, netlist


def main():
    root, folder, header, netlist = command_bench("model.py")

    try:
        # signoff counts this bench as one run, so its own runs must fit the share it was given
        workers = worker_count(os.environ.get("MODEL_JOBS"))
        if not os.path.exists(os.path.join(root, MODEL)):
            raise SampleError(f"{MODEL} is not built")
        jobs = []
        for index, scan in enumerate(SCANS_PF):
            parameters = {f"cp{slot}": f"{panel}p" for slot, panel in enumerate(scan)}
            parameters["code"] = SWEEP_CODE
            jobs.append((f"scan{index}", os.path.join(folder, f"scan{index}"),
                         build_deck("benches/model_scan.sp", header, netlist, root, parameters), "samples.txt"))
        for code in CODES:
            jobs.append((f"share{code}", os.path.join(folder, f"share{code}"),
                         build_deck("benches/model_share.sp", header, netlist, root, share_parameters(code)),
                         "shares.txt"))
        jobs.append(("offset", os.path.join(folder, "offset"),
                     build_deck("benches/offset.sp", header, netlist, root, {}), "offset.txt"))
        results = run_all(jobs, workers)

        offset_volts = offset.offset_mv(offset.parse(results["offset"])) / 1e3
        transistors = {}
        for index, scan in enumerate(SCANS_PF):
            transistors.update(scan_counts(results[f"scan{index}"], scan))
        fits = {}
        supply = None
        for code in CODES:
            supply, fits[code] = share_fit(results[f"share{code}"], code)

        sets = parameter_sets(fits, offset_volts, supply)
        tables = {name: run_model(root, parameters) for name, parameters in sets.items()}
    except (OSError, SampleError) as error:
        sys.exit(f"model.py: {error}")

    write_tables(os.path.join(folder, "count_tables.csv"), tables, transistors)
    figures = {
        "max_count_error": count_error(tables["measured"], transistors),
        "least_separation": least_separation(tables["measured"]),
        "offset_mv": offset_volts * 1e3,
    }
    for code in CODES:
        cs, cpy, cpx = fits[code]
        figures[f"cs_code{code}_pf"] = cs * 1e12
        figures[f"cpy_code{code}_ff"] = cpy * 1e15
        figures[f"cpx_code{code}_ff"] = cpx * 1e15
    for panel in SWEEP_PF:
        figures[f"count_{panel}pf"] = transistors[panel]
        figures[f"model_count_{panel}pf"] = tables["measured"][SWEEP_CODE, panel]
    print_figures(figures)


if __name__ == "__main__":
    main()
