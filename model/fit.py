"""The model bench at one corner: block runs, the fit, the model over the nine X images, and the
transistor slice at the model's worst image. Run by signoff, which sets the corner's environment."""

import csv
import pathlib
import re
import subprocess
import sys


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from blocks import ROOT, BlockError, environment, parse_measures, run  # noqa: E402

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))
from make_slice import PROBE_IDLE_CELLS, PROBE_LINE_FF, PROBE_SEGMENT_FF  # noqa: E402
from romc import model as equations  # noqa: E402

IMAGES = [f"xcase{number}" for number in range(1, 10)]
# The comparison's extracted strip. X3, X6 and X9 share the victim and differ in their aggressors alone, so
# their margins tie within a fraction of a millivolt; X6 stands for the worst while it is within TIE_MV of it,
# and any other worst image cannot be compared in this bench.
COMPARED_IMAGE = "xcase6"
TIE_MV = 1.0
POINTS = 21
# GBL levels of the multiplexer block, as fractions of VDD
MUX_LEVELS = [step / (POINTS - 1) for step in range(POINTS)]
# The periphery's probe column: the precharge drain and switch junctions on its line (fF), and its 0 cells
PROBE_JUNCTIONS_FF = 0.6
PROBE_CELLS = PROBE_IDLE_CELLS + 1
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
# The discharge block's pulse starts this much before the periphery's far wordline rose, for the driver
DRIVER_DELAY = 0.1e-9
SOURCES = ["fit_values", "bitline", "coupling", "sense", "array", "margins"]
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", re.MULTILINE)


def stimulus_edges(image):
    text = (ROOT / f"build/cases/{image}/stimulus.inc").read_text()
    edges = re.search(r"\.param edge1=(\S+) edge2=(\S+)", text)
    if not edges:
        raise BlockError(f"no read edges in the stimulus of {image}")
    return float(edges[1]), float(edges[2])


def couple_ff(netlist):
    """Capacitance (fF) between the victim's GBL and segment and each aggressor's, averaged over both sides."""
    caps = [(a, b, float(value)) for a, b, value in CAPACITOR.findall(pathlib.Path(netlist).read_text())]
    victim = {"GBL3", f"lbl3_{SEGMENT}"}
    sides = []
    for aggressor in (2, 4):
        nets = {f"GBL{aggressor}", f"lbl{aggressor}_{SEGMENT}"}
        total = sum(value for a, b, value in caps if (a in victim and b in nets) or (b in victim and a in nets))
        sides.append(1e15 * total)
    if min(sides) <= 0.0:
        raise BlockError("the extracted strip has no coupling between the victim and an aggressor")
    return sum(sides) / 2


def deficit_line(vdd, light_ff, light_level, heavy_ff, heavy_level):
    """What a segment lacks of VDD, as a straight line through the light and the heavy segment (V, V per fF)."""
    slope = ((vdd - heavy_level) - (vdd - light_level)) / (heavy_ff - light_ff)
    return (vdd - light_level) - slope * light_ff, slope


def fit(env):
    vdd = float(env["SIGNOFF_VDD"])

    # Cell and switch current against the bitline level
    levels = [vdd * step / (POINTS - 1) for step in range(POINTS)]
    sweep = run("model/cell_iv.sp", "cell_iv", env, [f"current{step}" for step in range(POINTS)],
                extra=[f".meas dc current{step} find i(vbitline) at={level:.6g}" for step, level in enumerate(levels)])
    current = [1e6 * abs(sweep[f"current{step}"]) for step in range(POINTS)]

    edge1, edge2 = stimulus_edges(COMPARED_IMAGE)
    periphery = run("model/periphery.sp", "periphery", env,
                    ["select_lead_ns", "read_ns", "probe_release", "probe_strobe", "base_mv", "line_scale", "width_ns", "wordline_on", "release", "inp"])
    loads = run("model/loads.sp", "loads", env,
                ["selected_ff", "unselected_ff", "heavy_segment_ff", "light_segment_ff", "dummy_device_ff"])
    zero_cell = (loads["heavy_segment_ff"] - loads["light_segment_ff"]) / (HEAVY_ZEROS - LIGHT_ZEROS)
    segment_wire = loads["light_segment_ff"] - LIGHT_ZEROS * zero_cell

    lead, read = periphery["select_lead_ns"], periphery["read_ns"]

    # The block runs' drivers, so their far ends cross at the periphery's times
    edges = run("model/edges.sp", "edges", env, ["start_delay", "select_delay", "strobe_delay"])
    delays = {name: edges[name] - 1e-9 for name in edges}

    period = 1e9 * (edge2 - edge1)
    mux = run("model/mux.sp", "mux", env, [f"sa_in{index}" for index in range(POINTS)],
              {"read_time": read * 1e-9, "fall_delay": (periphery["wordline_on"] - periphery["release"]),
               "fall_time": periphery["width_ns"] * 1e-9}, extra=mux_lines(vdd))
    column = run("model/column.sp", "column", env,
                 ["light_segment_release", "light_segment_strobe", "heavy_segment_release", "heavy_segment_strobe",
                  "heavy_gbl_release", "heavy_gbl_strobe", "light_gbl_strobe", "heavy_inp", "light_segment_held",
                  "heavy_segment_held"],
                 {"select_lead": lead * 1e-9, "read_time": read * 1e-9, "period": period * 1e-9, **delays})
    fresh = deficit_line(vdd, loads["light_segment_ff"], column["light_segment_release"],
                         loads["heavy_segment_ff"], column["heavy_segment_release"])
    held = deficit_line(vdd, loads["light_segment_ff"], column["light_segment_held"],
                        loads["heavy_segment_ff"], column["heavy_segment_held"])

    # Refill: the charge that the heavy segment has drawn from its GBL by the strobe, the victim input's fall
    # below the periphery's undisturbed one. Other segments scale with the square of their load, since a
    # switch charging C as a source follower still lacks an overdrive near C / (gain t), which C carries.
    heavy = (periphery["inp"] - column["heavy_inp"]) * loads["selected_ff"]
    if heavy <= 0:
        raise BlockError("the column block's victim input did not fall below the undisturbed one, "
                         "so the refill cannot be fitted")

    values = {
        "vdd": vdd, "window_ns": 1.0, "base_mv": periphery["base_mv"],
        "selected_ff": loads["selected_ff"], "unselected_ff": loads["unselected_ff"],
        "dummy_ff": loads["dummy_device_ff"] + DUMMY_WIRE_FF,
        "segment_wire_ff": segment_wire, "zero_cell_ff": zero_cell, "couple_ff": couple_ff(env["SIGNOFF_NETLIST"]),
        "fresh_deficit_v": fresh[0], "fresh_deficit_slope": fresh[1], "held_deficit_v": held[0],
        "held_deficit_slope": held[1], "select_lead_ns": lead, "read_ns": read,
        "period_ns": period, "refill_fc": heavy, "refill_ref_ff": loads["heavy_segment_ff"],
        "refill_power": REFILL_POWER, "precharge_v": periphery["inp"], "offset_mv": NOMINAL_OFFSET_MV,
    }
    values.update({f"current_ua_{step}": value for step, value in enumerate(current)})
    values.update({f"transfer_v_{step}": mux[f"sa_in{step}"] for step in range(POINTS)})

    # The driver's pulse that gives the periphery's far-end wordline width on the same row load
    pulse = periphery["width_ns"]
    for attempt in range(3):
        width = run("model/row.sp", f"row{attempt}", env, ["far_width_ns"], {"pulse_width": pulse * 1e-9})
        pulse += periphery["width_ns"] - width["far_width_ns"]

    # The window: the one that gives the extracted column its swing, by bisection in the model's equation
    discharge = run("model/discharge.sp", "discharge", env, ["victim_release", "victim_end", "far_width_ns"],
                    {"select_lead": lead * 1e-9, "read_time": read * 1e-9, "pulse_width": pulse * 1e-9,
                     "wordline_delay": periphery["wordline_on"] - periphery["release"] - DRIVER_DELAY,
                     "period": period * 1e-9, **delays})
    column_swing = 1000.0 * (vdd - discharge["victim_end"])
    block_segment = segment_wire + DISCHARGE_ZEROS * zero_cell
    trial = equations.Fit(values)
    low, high = 0.05, 5.0
    for _ in range(50):
        middle = (low + high) / 2
        if equations.swing_mv(trial, loads["selected_ff"], block_segment, lead + period, middle) < column_swing:
            low = middle
        else:
            high = middle
    values["window_ns"] = (low + high) / 2

    # The periphery's probe column, a schematic cell on the real wordline, as a check of the window
    probe_line = PROBE_LINE_FF * periphery["line_scale"] + PROBE_JUNCTIONS_FF
    probe_segment = PROBE_SEGMENT_FF * periphery["line_scale"] + PROBE_CELLS * zero_cell
    probe_swing = 1000.0 * (periphery["probe_release"] - periphery["probe_strobe"])
    probe_model = equations.swing_mv(equations.Fit(values), probe_line, probe_segment, lead)
    checks = {"probe_swing_mv": probe_swing, "probe_model_mv": probe_model, "discharge_block_mv": column_swing,
              "wordline_width_ns": periphery["width_ns"], "block_wordline_width_ns": discharge["far_width_ns"],
              "refill_heavy_fc": heavy}
    return values, checks


def mux_lines(vdd):
    """One multiplexer and amplifier a level, each on its own GBL source."""
    lines = []
    for index, level in enumerate(MUX_LEVELS):
        target = level * vdd
        lines += [f"vgbl{index} gbl{index} 0 pwl(0 0 {{tramp}} {{vdd}} {{fall_at + fall_delay}} {{vdd}} "
                  f"{{fall_at + fall_delay + fall_time}} {target:.5g})",
                  f"xmux{index} VDD_BIT VDD_BIT VDD_BIT gbl{index} VDD_BIT VDD_BIT VDD_BIT VDD_BIT 0 0 0 ysel3 0 0 0 0",
                  f"+ VDD_BIT VDD_BIT VDD_BIT 0 VDD_BIT VDD_BIT VDD_BIT VDD_BIT sa{index} VDD_BIT 0 col_mux",
                  f"xsa{index} sa{index} sainn{index} sae outp{index} outn{index} VREF VDD_BIT 0 sense_amp",
                  f"xwsa{index} sa{index} 0 cparasitic c=1f",
                  f".meas tran sa_in{index} find v(sa{index}) when v(sae)={{0.1*vdd}} rise=1 td={{fall_at}}"]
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

        model = {image: model_margins(fit_path, image, work) for image in IMAGES}
        for image in IMAGES:
            python = dict(zip(("sm0_mv", "sm1_mv"), python_margins(fit_path, image)))
            for name, value in python.items():
                if abs(value - model[image][name]) > 0.01:
                    raise BlockError(f"{image}: the compiler's equations give {name} {value:.3f}, the model "
                                     f"{model[image][name]:.3f}")
        for image in IMAGES:
            print(f"{image}_model_mv = {model[image]['margin_mv']:.3f}")
        least = min(model[image]["margin_mv"] for image in IMAGES)
        worst = COMPARED_IMAGE
        if model[worst]["margin_mv"] > least + TIE_MV:
            lowest = min(IMAGES, key=lambda image: model[image]["margin_mv"])
            raise BlockError(f"the model's worst image is {lowest}, and this bench has only the extracted strip of "
                             f"{COMPARED_IMAGE} to compare it with")

        slice_run = run(f"benches/{COMPARED_IMAGE}.sp", "transistors", env, ["sm0_mv", "sm1_mv", "margin_mv"])
    except BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    errors = {name: model[worst][name] - slice_run[name] for name in ("sm0_mv", "sm1_mv")}
    print(f"transistor_sm0_mv = {slice_run['sm0_mv']:.3f}")
    print(f"transistor_sm1_mv = {slice_run['sm1_mv']:.3f}")
    print(f"model_sm0_mv = {model[worst]['sm0_mv']:.3f}")
    print(f"model_sm1_mv = {model[worst]['sm1_mv']:.3f}")
    for name, value in checks.items():
        print(f"{name} = {value:.4g}", file=sys.stderr)
    for name in ("window_ns", "base_mv", "selected_ff", "unselected_ff", "segment_wire_ff", "zero_cell_ff",
                 "couple_ff", "fresh_deficit_v", "held_deficit_v"):
        print(f"fit_{name} = {values[name]:.4g}")
    print(f"margin_mv = {model[worst]['margin_mv']:.3f}")
    print(f"error_mv = {max(abs(value) for value in errors.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
