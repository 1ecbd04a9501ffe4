"""The model bench at one corner: block runs, the fit, the model over the nine X images, and the
transistor slice at the model's worst image. Run by signoff, which sets the corner's environment."""

import csv
import pathlib
import re
import subprocess
import sys


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from blocks import (ROOT, BlockError, environment, parse_measures, run, select_lines, sequencer_lines,  # noqa: E402
                    timing_lines)

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))
from romc import model as equations  # noqa: E402
from stimulus import PlanError, resolve  # noqa: E402

IMAGES = [f"xcase{number}" for number in range(1, 10)]
# The compiler's worst column of the default image, moved into the strip as an image of its own
COLUMN_IMAGE = "worst_column"
POINTS = 21
# GBL levels of the multiplexer block, as fractions of VDD
MUX_LEVELS = [step / (POINTS - 1) for step in range(POINTS)]
# Dummy riser and vias, extracted from rom_strip_xcase8 (the X6 strip has no dummy)
DUMMY_WIRE_FF = 0.46
# Segments selected by the column block: GBL2's holds one 0 cell, GBL3's fifteen
LIGHT_ZEROS, HEAVY_ZEROS = 1, 15
SEGMENT = 2
# The discharge block reads GBL3 at row 20, in segment 1, which holds sixteen 0 cells
DISCHARGE_ZEROS = 16
REFILL_POWER = 2.0
# The amplifier's offset at nominal: its kick and VREF's share are in the base, and without mismatch its
# trip lies within about 1 mV of zero at every corner (note: Bit path)
NOMINAL_OFFSET_MV = 0.0
# A 0-read's GBL goes on falling after the strobe until the wordline has fallen
FALL_AFTER_STROBE = 0.3e-9
SOURCES = ["fit_values", "bitline", "coupling", "sense", "array", "margins"]
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", re.MULTILINE)
CLOCK = re.compile(r"^vclk clk_src 0 pwl\(0 0 ([-+0-9.eE]+) 0 ([-+0-9.eE]+) \{vdd\} ([-+0-9.eE]+) \{vdd\}", re.MULTILINE)
RESET = re.compile(r"^vrst rst_src 0 pwl\(0 0 ([-+0-9.eE]+) 0 ", re.MULTILINE)
ADDRESS = re.compile(r"^va\d+ a\d+_src 0 pwl\((.*)\)$", re.MULTILINE)
STEP = re.compile(r"\{[^}]*cycle\}")


def stimulus_timing(image, vdd):
    """The first two read edges and the clock's high time, from the built stimulus, at the run's supply."""
    text = (ROOT / f"build/cases/{image}/stimulus.inc").read_text()
    edges = re.search(r"\.param edge1=(\S+) edge2=(\S+)", text)
    clock = CLOCK.search(text)
    if not edges or not clock:
        raise BlockError(f"no read edges or clock in the stimulus of {image}")
    try:
        first, second = (resolve(text, edges[index], vdd) for index in (1, 2))
    except PlanError as error:
        raise BlockError(f"{image}: {error}") from None
    return first, second, float(clock[3]) - float(clock[2])


def stimulus_address(image, vdd, edge):
    """The lead of the address ahead of the second read's edge, and the end of reset, from the built stimulus."""
    text = (ROOT / f"build/cases/{image}/stimulus.inc").read_text()
    reset = RESET.search(text)
    times = []
    try:
        for points in ADDRESS.findall(text):
            times += [resolve(text, step, vdd) for step in STEP.findall(points)]
    except PlanError as error:
        raise BlockError(f"{image}: {error}") from None
    ahead = [edge - time for time in times if 0.0 < edge - time < edge]
    if not reset or not ahead:
        raise BlockError(f"no reset or no address change ahead of the second edge in the stimulus of {image}")
    return max(ahead), float(reset[1])


def column_lines(selected):
    """The column block's periphery and the X6 strip, on the slice's segment selects or with them tied low."""
    selects = " ".join(f"ssf{segment}" if selected else "0" for segment in range(8))
    strip = ["* the strip, no wordline up",
             "xstrip " + " ".join(["0"] * 128) + f" {selects} gbl1 gbl2 gbl3 gbl4 gbl5 0 rom_strip"]
    return timing_lines(40) + sequencer_lines() + strip


def couple_ff(netlist, strip="rom_strip_xcase6"):
    """Capacitance (fF) between the victim's GBL and segment and each aggressor's, averaged over both sides."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt {strip}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    caps = [(a, b, float(value)) for a, b, value in CAPACITOR.findall(match[0] if match else text)]
    victim = {"GBL3", f"lbl3_{SEGMENT}"}
    sides = []
    for aggressor in (2, 4):
        nets = {f"GBL{aggressor}", f"lbl{aggressor}_{SEGMENT}"}
        total = sum(value for a, b, value in caps if (a in victim and b in nets) or (b in victim and a in nets))
        sides.append(1e15 * total)
    if min(sides) <= 0.0:
        raise BlockError("the extracted strip has no coupling between the victim and an aggressor")
    return sum(sides) / 2


def split_drop(light_fc, heavy_fc, light_ff, heavy_ff):
    """The charge that a segmented GBL loses between the release and the strobe, split into a part that is
    the same on every segmented column (the kick) and the refill of the addressed segment, which goes as the
    square of its load (fC)."""
    ratio = (light_ff / heavy_ff) ** REFILL_POWER
    refill = (heavy_fc - light_fc) / (1.0 - ratio)
    return heavy_fc - refill, refill


def fit(env):
    vdd = float(env["SIGNOFF_VDD"])

    # Cell and switch current against the bitline level
    levels = [vdd * step / (POINTS - 1) for step in range(POINTS)]
    sweep = run("model/cell_iv.sp", "cell_iv", env, [f"current{step}" for step in range(POINTS)],
                extra=[f".meas dc current{step} find i(vbitline) at={level:.6g}" for step, level in enumerate(levels)])
    current = [1e6 * abs(sweep[f"current{step}"]) for step in range(POINTS)]

    loads = run("model/loads.sp", "loads", env,
                ["selected_ff", "unselected_ff", "heavy_segment_ff", "light_segment_ff", "dummy_device_ff"])
    zero_cell = (loads["heavy_segment_ff"] - loads["light_segment_ff"]) / (HEAVY_ZEROS - LIGHT_ZEROS)
    segment_wire = loads["light_segment_ff"] - LIGHT_ZEROS * zero_cell

    # The read's times from the timing block, and the kit drivers that the other blocks place by them
    edge1, edge2, high = stimulus_timing("xcase6", float(env["SIGNOFF_VDD"]))
    timing = run("model/timing.sp", "timing", env,
                 ["read_ns", "select_ns", "wordline_ns", "width_ns", "window_ns"], {"edge": edge2},
                 extra=timing_lines(40))
    edges = run("model/edges.sp", "edges", env, ["start_delay", "select_delay", "strobe_delay", "wordline_delay"],
                extra=select_lines(SEGMENT))
    delays = {name: edges[name] - 1e-9 for name in edges}
    read = timing["read_ns"]
    common = {"settle": edge2 - edge1, "read_time": read * 1e-9, "select_time": timing["select_ns"] * 1e-9,
              **delays}

    # The undisturbed 1-read, with no segment on its GBL, and the selected segments' drop. The column block runs
    # the read as the slice does, so segment 2 is charged from its select's rise, the lead ahead of the release.
    lead, reset_end = stimulus_address("xcase6", vdd, edge2)
    names = ["light_release", "heavy_release", "light_gbl", "heavy_gbl", "inp", "inn", "lead_ns", "heavy_float"]
    timed = {"edge": edge2, "lead": lead, "reset_end": reset_end}
    still = run("model/column.sp", "undisturbed", env, names, timed, extra=column_lines(False))
    column = run("model/column.sp", "column", env, names, timed, extra=column_lines(True))
    charged = column["lead_ns"]
    light_fc = (still["light_gbl"] - column["light_gbl"]) * loads["unselected_ff"]
    heavy_fc = (still["heavy_gbl"] - column["heavy_gbl"]) * loads["selected_ff"]
    kick, refill = split_drop(light_fc, heavy_fc, loads["light_segment_ff"], loads["heavy_segment_ff"])

    values = {
        "vdd": vdd, "window_ns": 1.0, "base_mv": 1000.0 * (still["inp"] - still["inn"]),
        "selected_ff": loads["selected_ff"], "unselected_ff": loads["unselected_ff"],
        "dummy_ff": loads["dummy_device_ff"] + DUMMY_WIRE_FF,
        "segment_wire_ff": segment_wire, "zero_cell_ff": zero_cell,
        "couple_ff": couple_ff(env["SIGNOFF_NETLIST"]), "kick_fc": kick, "charged_ns": charged, "read_ns": read,
        "refill_fc": refill, "refill_ref_ff": loads["heavy_segment_ff"], "refill_power": REFILL_POWER,
        "precharge_v": still["inp"], "offset_mv": NOMINAL_OFFSET_MV,
    }
    values.update({f"current_ua_{step}": value for step, value in enumerate(current)})
    values.update({f"transfer_v_{step}": vdd * level for step, level in enumerate(MUX_LEVELS)})

    # The driver's pulse that gives the timing block's far-end wordline width on the same row load
    pulse = timing["width_ns"]
    for attempt in range(3):
        width = run("model/row.sp", f"row{attempt}", env, ["far_width_ns"], {"pulse_width": pulse * 1e-9})
        pulse += timing["width_ns"] - width["far_width_ns"]

    # The window: the one that gives the extracted column its swing, by bisection in the model's equation
    discharge = run("model/discharge.sp", "discharge", env, ["victim_end", "far_width_ns", "wordline_ns"],
                    {**common, "pulse_width": pulse * 1e-9, "wordline_time": timing["wordline_ns"] * 1e-9},
                    extra=select_lines(1))
    column_swing = 1000.0 * (vdd - discharge["victim_end"])
    block_segment = segment_wire + DISCHARGE_ZEROS * zero_cell
    trial = equations.Fit(values)
    start = equations.start_v(trial, loads["selected_ff"], block_segment)
    low, high_window = 0.05, 5.0
    for _ in range(50):
        middle = (low + high_window) / 2
        if equations.swing_mv(trial, loads["selected_ff"], block_segment, middle) < column_swing:
            low = middle
        else:
            high_window = middle
    values["window_ns"] = (low + high_window) / 2

    # The multiplexer's transfer, on GBLs that fall as the model's 0-read does over the window
    trial = equations.Fit(values)
    strobe_at = 1.5e-9 + values["window_ns"] * 1e-9
    mux = run("model/mux.sp", "mux", env, [f"sa_in{index}" for index in range(POINTS)],
              {"strobe_at": strobe_at, "strobe_delay": delays["strobe_delay"]},
              extra=mux_lines(trial, loads["selected_ff"] + block_segment, start, strobe_at))
    values.update({f"transfer_v_{step}": mux[f"sa_in{step}"] for step in range(POINTS)})

    checks = {"discharge_block_mv": column_swing, "timing_window_ns": timing["window_ns"],
              "wordline_width_ns": timing["width_ns"], "block_wordline_width_ns": discharge["far_width_ns"],
              "timing_wordline_ns": timing["wordline_ns"], "block_wordline_ns": discharge["wordline_ns"],
              "kick_fc": kick, "refill_heavy_fc": refill, "light_fc": light_fc, "heavy_fc": heavy_fc,
              "light_segment_release": column["light_release"], "heavy_segment_release": column["heavy_release"],
              "heavy_segment_float": column["heavy_float"], "select_lead_ns": charged}
    return values, checks


def trajectory(fit, load_ff, start, level, strobe_at):
    """PWL points of a GBL that falls from its level at the wordline's rise to `level` at the strobe on the
    model's current, the current scaled so that it takes the window, and on at the same rate after it."""
    drop = fit.vdd - level
    wordline_at = strobe_at - fit.window_ns * 1e-9
    if drop <= start + 1e-4:
        return [(0.0, level), (strobe_at + FALL_AFTER_STROBE, level)]
    whole = equations.fall_time_ns(fit, load_ff, start, drop)
    scale = fit.window_ns / whole
    points = [(0.0, fit.vdd - start), (wordline_at, fit.vdd - start)]
    steps = 12
    for step in range(1, steps + 1):
        reached = start + (drop - start) * step / steps
        points.append((wordline_at + 1e-9 * scale * equations.fall_time_ns(fit, load_ff, start, reached),
                       fit.vdd - reached))
    rate = (points[-2][1] - points[-1][1]) / max(points[-1][0] - points[-2][0], 1e-13)
    points.append((strobe_at + FALL_AFTER_STROBE, max(level - rate * FALL_AFTER_STROBE, 0.0)))
    cleaned = [points[0]]
    for time, value in points[1:]:
        cleaned.append((max(time, cleaned[-1][0] + 1e-13), value))
    return cleaned


def mux_lines(fit, load_ff, start, strobe_at):
    """One multiplexer and amplifier a level, each on its own GBL source and strobe buffer."""
    lines = []
    for index, fraction in enumerate(MUX_LEVELS):
        points = " ".join(f"{time:.6g} {value:.6g}" for time, value in trajectory(fit, load_ff, start,
                                                                                  fraction * fit.vdd, strobe_at))
        lines += [f"vgbl{index} gbl{index} 0 pwl({points})",
                  f"xmux{index} VDD_BIT VDD_BIT VDD_BIT gbl{index} VDD_BIT VDD_BIT VDD_BIT VDD_BIT 0 0 0 ysel3 0 0 0 0",
                  f"+ VDD_BIT VDD_BIT VDD_BIT 0 VDD_BIT VDD_BIT VDD_BIT VDD_BIT sa{index} VDD_BIT 0 col_mux",
                  f"xbstrobe{index} sae{index} strobe_src VDD_LOGIC VSS sg13g2_buf_4",
                  f"xsa{index} sa{index} sainn{index} sae{index} outp{index} outn{index} VREF VDD_BIT 0 sense_amp",
                  f"xwsa{index} sa{index} 0 cparasitic c=1f",
                  f".meas tran sa_in{index} find v(sa{index}) when v(sae{index})={{0.1*vdd}} rise=1 "
                  f"td={{strobe_at - 0.2n}}"]
    return lines


def write_fit(values, path):
    path.write_text("".join(f"{name} {value:.6g}\n" for name, value in values.items()))


def model_margins(fit_path, image, work):
    binary = work / "margins.vvp"
    if not binary.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                                   *[str(ROOT / "model" / f"{name}.sv") for name in SOURCES]],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BlockError(f"iverilog failed: {compiled.stderr.strip()}")
    case = ROOT / "build/cases" / image
    result = subprocess.run(["vvp", "-n", str(binary), f"+fit={fit_path}", f"+image={ROOT}/tests/cases/{image}.hex",
                             f"+report={case}/columns.csv", f"+plan={case}/plan.inc"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise BlockError(f"model run of {image} failed: {result.stdout.strip()} {result.stderr.strip()}")
    return parse_measures(result.stdout, ["sm0_mv", "sm1_mv", "margin_mv"])


def python_margins(fit_path, image):
    """The same equations in Python, which the compiler uses; the SV model must agree with them."""
    from romc.image import read_image
    from romc.array import words_to_cells
    from stimulus import read_plan
    fit_values = equations.Fit.read(fit_path)
    cells = words_to_cells(read_image(str(ROOT / f"tests/cases/{image}.hex")))
    continuous, dummies = [], []
    for row in csv.DictReader(open(ROOT / f"build/cases/{image}/columns.csv")):
        continuous.append(row["decision"] == "continuous")
        dummies.append(int(row["dummies"]))
    reads, _ = read_plan(ROOT / f"build/cases/{image}/plan.inc")
    return equations.ArrayModel(fit_values, cells, continuous, dummies).plan_margins(reads, 120)


def main():
    try:
        env = environment()
        work = pathlib.Path(env["SIGNOFF_DIR"])
        values, checks = fit(env)
        fit_path = work / "fit.txt"
        write_fit(values, fit_path)

        images = IMAGES + [COLUMN_IMAGE]
        model = {image: model_margins(fit_path, image, work) for image in images}
        for image in images:
            python = dict(zip(("sm0_mv", "sm1_mv"), python_margins(fit_path, image)))
            for name, value in python.items():
                if abs(value - model[image][name]) > 0.01:
                    raise BlockError(f"{image}: the compiler's equations give {name} {value:.3f}, the model "
                                     f"{model[image][name]:.3f}")
        for image in images:
            print(f"{image}_model_mv = {model[image]['margin_mv']:.3f}")

        # The model's worst X image and the default image's worst column, each read in transistors
        worst = min(IMAGES, key=lambda image: model[image]["margin_mv"])
        print(f"worst_image = {IMAGES.index(worst) + 1}")
        slices = {image: run(f"benches/{image}.sp", f"transistors_{image}", env, ["sm0_mv", "sm1_mv", "margin_mv"])
                  for image in (worst, COLUMN_IMAGE)}
    except BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    errors = []
    for label, image in (("image", worst), ("column", COLUMN_IMAGE)):
        for name in ("sm0_mv", "sm1_mv"):
            print(f"{label}_transistor_{name} = {slices[image][name]:.3f}")
            print(f"{label}_model_{name} = {model[image][name]:.3f}")
            errors.append(abs(model[image][name] - slices[image][name]))
    for name, value in checks.items():
        print(f"{name} = {value:.4g}", file=sys.stderr)
    for name in ("window_ns", "base_mv", "selected_ff", "unselected_ff", "segment_wire_ff", "zero_cell_ff",
                 "couple_ff", "kick_fc", "refill_fc", "read_ns"):
        print(f"fit_{name} = {values[name]:.4g}")
    print(f"margin_mv = {model[worst]['margin_mv']:.3f}")
    print(f"error_mv = {max(errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
