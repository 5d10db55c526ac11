"""ngspice runs of the lysramp command benches: decks, corner headers, figures and the trim search."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

ROOT = os.getcwd()
RAMP_FIGURES = ["start_v", "fall_slope_mv_us", "rise_slope_mv_us", "t_fall_170_ns", "t_rise_170_ns", "fall_time_ns"]
_FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|interrupted due to error|timestep too small|"
                      r"no such command|unable to open|cannot open|undefined parameter|too (few|many) parameters", re.I | re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"bench: {name} is not set; run this bench through signoff")
    return value


def deck_text(path):
    """A deck with the project root in place of $ROOT, its own includes from the project inlined."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()
    text = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            text.append(deck_text(words[1][len("$ROOT/"):]))
        else:
            text.append(line.replace("$ROOT", ROOT))
    return "\n".join(text) + "\n"


def header(at_trim=False):
    """The corner's header; for the trim search, at 27 C, 3.3 V and 1.2 V on the corner's process."""
    with open(environment("SIGNOFF_HEADER")) as handle:
        text = handle.read()
    if at_trim:
        text = re.sub(r"^\.temp .*$", ".temp 27", text, flags=re.M)
        text = re.sub(r"^\.param vdd=.*$", ".param vdd=3.3", text, flags=re.M)
        text = re.sub(r"^\.param vddd=.*$", ".param vddd=1.2", text, flags=re.M)
    return text


def simulate(name, body, names, at_trim=False, optional=()):
    """Run one deck in its own folder and return its figures; any failure stops the bench.

    Figures named in optional are returned where the deck printed them.
    """
    folder = os.path.join(environment("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    title, _, rest = body.partition("\n")
    netlist = environment("SIGNOFF_NETLIST")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n{header(at_trim)}.include {netlist}\n{rest}")
    print(f"bench: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    failure = _FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit code {result.returncode}"
        sys.exit(f"bench: {name} failed ({reason}); see {folder}/run.log")
    try:
        return measure.read_figures(log, names, optional)
    except measure.MeasureError as error:
        sys.exit(f"bench: {name}: {error}; see {folder}/run.log")


def simulate_all(runs):
    """Figures of several decks, each run as its own ngspice process in its own folder, in order.

    Each run is the tuple of simulate's arguments.
    """
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(simulate, *run) for run in runs]
        return [future.result() for future in futures]


def set_param(text, name, value):
    """Replace a deck's '.param name = value' line, which must be there."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M)
    if not pattern.search(text):
        sys.exit(f"bench: the deck has no .param {name} line")
    return pattern.sub(f".param {name} = {value}", text)


def ramp_body(trim_code):
    return set_param(deck_text("bench/ramp.sp"), "trim_code", trim_code)


def ramp_run(name, trim_code, at_trim=False, names=RAMP_FIGURES, optional=()):
    return simulate(name, ramp_body(trim_code), names, at_trim, optional)


def search_trim():
    """Trim code at 27 C and 3.3 V on the corner's process, from the ramp blocks alone."""
    def slope(code):
        figures = ramp_run(f"trim_{code}", code, at_trim=True)
        return (figures["fall_slope_mv_us"] + figures["rise_slope_mv_us"]) / 2
    try:
        code, slopes = measure.trim_search(slope, log=lambda text: print("bench: " + text, flush=True))
    except measure.MeasureError as error:
        sys.exit(f"bench: trim search failed: {error}")
    print(f"trim_code = {code}")
    print(f"trim_slope_mv_us = {slopes[code]:.3f}")
    print(f"trim_runs = {len(slopes)}")
    return code
