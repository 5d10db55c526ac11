"""Block runs that give the real-number model its parameters, and runs of the model itself."""

import math
import os
import resource
import subprocess
import sys

import simulation

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import linearity  # noqa: E402
import ramp_noise  # noqa: E402

MODEL_BINARY = os.path.join("build", "model", "model_tb")
RAMP_LEVELS_MV = list(range(1000, 2451, 50))
DELAY_LEVELS = (1.05, 1.70, 2.35)
PATH_LEVEL = 1.70
PATH_FIGURES = ["path_vin1_mv", "path_vcal_mv"]
HISTORY_SLOPE_MV_NS = 0.546875
SAMPLE_CAP_PF = 2.0
BOLTZMANN = 1.380649e-23
DEFAULT_SEED = 1

# The ramp deck's frame: dn rises at 490 ns and falls at the vertex 2880 ns later, and the
# integrator's reset opens at 300 ns.
FALL_TIME_NS = 2880.0
RESET_BEFORE_DN_NS = 190.0

# Noise is integrated from the first bin of the SNDR record, 4096 samples at 160 kS/s
NOISE_START_HZ = 160e3 / 4096


def ramp_names():
    return [f"{edge}_{level}mv_ns" for level in RAMP_LEVELS_MV for edge in ("fall", "rise")]


def delay_tag(level):
    return f"{level:.2f}".replace(".", "v")


def trip_delays(comparator, offset_mv):
    """Crossing delays from the comparator deck, referred to the trip level vcm + offset.

    The deck times its edges from the histories' crossings of vcm, so a trip level above vcm
    is crossed earlier on the fall and later on the rise, by offset / slope.
    """
    shift_ns = offset_mv / HISTORY_SLOPE_MV_NS
    delays = []
    for level in DELAY_LEVELS:
        tag = delay_tag(level)
        delays.append((level, comparator[f"cmp_delay_fall_{tag}_ns"] + shift_ns,
                       comparator[f"cmp_delay_rise_{tag}_ns"] - shift_ns))
    return delays


def sampler_runs(prefix):
    """The sampler deck at each level of the comparator's table, with the path differences at 1.70 V."""
    return [(f"{prefix}_sampler_{delay_tag(level)}",
             simulation.set_param(simulation.deck_text("bench/sampler.sp"), "vin_level", level),
             ["sampler_offset_mv", "plate_gain"] + (PATH_FIGURES if level == PATH_LEVEL else []))
            for level in DELAY_LEVELS]


def sampler_path(results):
    """Held level through vin1 and through vcal less that through vin0, in mV, from sampler_runs."""
    figures = results[DELAY_LEVELS.index(PATH_LEVEL)]
    return figures["path_vin1_mv"], figures["path_vcal_mv"]


def sampler_table(results):
    """Pedestal and plate gain at each level of the comparator's table, from sampler_runs."""
    return [(level, -figures["sampler_offset_mv"], figures["plate_gain"]) for level, figures in zip(DELAY_LEVELS, results)]


def ramp_noise_run(prefix, trim_code):
    """The noise deck of the ramp blocks at the trim code."""
    body = simulation.set_param(simulation.deck_text("bench/ramp_noise.sp"), "trim_code", trim_code)
    return (f"{prefix}_ramp_noise", body, ["source_ua", "sink_ua", "noise_points"])


def ramp_noise_table(prefix, currents, ramp_table, ramp, bandwidth_mhz):
    """rms of the ramp's summed deviations at both crossings of each level, from the noise deck."""
    folder = os.path.join(simulation.environment("SIGNOFF_DIR"), f"{prefix}_ramp_noise")
    try:
        densities = [ramp_noise.read_density(os.path.join(folder, f"noise_{part}.txt"))
                     for part in ("source", "sink", "integrator", "reset")]
        table = []
        for level, fall_ns, rise_ns in ramp_table:
            noise = ramp_noise.crossing_noise(*densities, fall_ns, rise_ns, FALL_TIME_NS, RESET_BEFORE_DN_NS,
                                              currents["source_ua"], currents["sink_ua"], ramp["fall_slope_mv_us"],
                                              ramp["rise_slope_mv_us"], bandwidth_mhz, NOISE_START_HZ)
            table.append((level, noise))
    except ramp_noise.RampNoiseError as error:
        sys.exit(f"model: ramp noise: {error}")
    return table


def block_parameters(trim_code, prefix="model"):
    """Model parameters from the block decks at the corner, with the ramp at trim_code."""
    # Every block deck runs side by side
    delay_names = [f"cmp_delay_{edge}_{delay_tag(level)}_ns" for level in DELAY_LEVELS for edge in ("fall", "rise")]
    runs = [(f"{prefix}_ramp", simulation.ramp_body(trim_code),
             ["start_v", "vertex_v", "rise_top_v", "fall_slope_mv_us", "rise_slope_mv_us"], False, ramp_names()),
            (f"{prefix}_comparator", simulation.deck_text("bench/comparator.sp"), delay_names),
            (f"{prefix}_noise", simulation.deck_text("bench/comp_noise.sp"),
             ["trip_offset_mv", "noise_mv", "noise_bandwidth_mhz"]),
            ramp_noise_run(prefix, trim_code)] + sampler_runs(prefix)
    ramp, comparator, noise, currents, *samplers = simulation.simulate_all(runs)

    offset_mv = noise["trip_offset_mv"]
    delays = trip_delays(comparator, offset_mv)

    # Keep the levels that both edges cross
    table = [(level / 1000, ramp[f"fall_{level}mv_ns"], ramp[f"rise_{level}mv_ns"]) for level in RAMP_LEVELS_MV
             if f"fall_{level}mv_ns" in ramp and f"rise_{level}mv_ns" in ramp]
    missing = [level for level in RAMP_LEVELS_MV if level / 1000 not in [entry[0] for entry in table]]
    if missing:
        print(f"model: the ramp crosses no level of {missing} mV on both edges (vertex "
              f"{ramp['vertex_v']:.4f} V, top of the rise {ramp['rise_top_v']:.4f} V)", flush=True)
    if len(table) < 2:
        sys.exit("model: the ramp crosses fewer than two levels on both edges")
    return {
        "temp_c": float(simulation.environment("SIGNOFF_TEMP")),
        "sample_cap_pf": SAMPLE_CAP_PF,
        "start_v": ramp["start_v"],
        "vertex_v": ramp["vertex_v"],
        "comparator_offset_mv": offset_mv,
        "comparator_noise_mv": noise["noise_mv"],
        "comparator_bandwidth_mhz": noise["noise_bandwidth_mhz"],
        "ramp": table,
        "delay": delays,
        "sampler": sampler_table(samplers),
        "sampler_path": sampler_path(samplers),
        "ramp_noise": ramp_noise_table(prefix, currents, table, ramp, noise["noise_bandwidth_mhz"]),
    }


def ktc_noise_mv(parameters):
    kelvin = parameters["temp_c"] + 273.15
    return 1e3 * math.sqrt(BOLTZMANN * kelvin / (parameters["sample_cap_pf"] * 1e-12))


def write_parameters(path, parameters, trim_code):
    corner = simulation.environment("SIGNOFF_CORNER")
    lines = [f"# lysramp model parameters at {corner}, trim code {trim_code}, written by the model bench",
             "# from the ramp, comparator, sampler, comp_noise and ramp_noise decks; the noise is estimated from .noise"]
    for name in ("temp_c", "sample_cap_pf", "start_v", "vertex_v", "comparator_offset_mv", "comparator_noise_mv"):
        lines.append(f"{name} {parameters[name]:.9g}")
    lines += [f"ramp {level:.3f} {fall:.6f} {rise:.6f}" for level, fall, rise in parameters["ramp"]]
    lines += [f"delay {level:.3f} {fall:.6f} {rise:.6f}" for level, fall, rise in parameters["delay"]]
    lines += [f"sampler {level:.3f} {pedestal:.6f} {gain:.6f}" for level, pedestal, gain in parameters["sampler"]]
    lines.append("sampler_path {:.6f} {:.6f}".format(*parameters["sampler_path"]))
    lines += [f"ramp_noise {level:.3f} {noise.fall_mv:.6f} {noise.rest_mv:.6f} {noise.correlation:.6f}"
              for level, noise in parameters["ramp_noise"]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(name, parameters_path, arguments, expected, noise=True):
    """Run the model testbench in its own folder and return its record and CPU seconds."""
    binary = os.path.join(simulation.ROOT, MODEL_BINARY)
    if not os.path.isfile(binary):
        sys.exit(f"model: {binary} is missing; run make model")
    folder = os.path.join(simulation.environment("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    record_path = os.path.join(folder, "record.txt")
    seed = os.environ.get("SIGNOFF_SEED") or DEFAULT_SEED
    command = [binary, f"+params={parameters_path}", f"+out={record_path}", f"+seed={seed}",
               f"+noise={1 if noise else 0}"] + arguments
    print("model: " + " ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"model: {name} failed (exit code {result.returncode}); see {folder}/run.log")
    try:
        record = linearity.read_record(record_path, expected)
    except linearity.LinearityError as error:
        sys.exit(f"model: {name}: {error}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return record, cpu


def model_results(parameters_path, levels, name="model_levels"):
    """The model's records at the given levels, noise off, as the transistor runs are noiseless."""
    folder = os.path.join(simulation.environment("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    levels_path = os.path.join(folder, "levels.txt")
    with open(levels_path, "w") as handle:
        handle.write("".join(f"{level:.6f}\n" for level in levels))
    record, _ = run_model(name, parameters_path, ["+mode=levels", f"+levels={levels_path}"], len(levels), noise=False)
    return record
