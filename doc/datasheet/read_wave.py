"""Read waveforms of one signoff run of an X bench, rerun from a copy of its deck that saves the plotted nodes."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import textwrap

NODES = {
    "CLK": "v(clk)",
    "PRE_N": "v(xslice.pre_n)",
    "far wordline 40": "v(xslice.wlf40)",
    "SAE": "v(xslice.sae)",
    "SA_IN": "v(xslice.sa_in)",
    "SA_INN": "v(xslice.sa_inn)",
    "DOUT": "v(dout)",
}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class WaveError(Exception):
    pass


# Deck copy

def deck_copy(run_deck, folder, data_name="wave.txt"):
    """The run's deck with the plotted nodes saved and written as text once the run ends.
    The control block quits at its end, since ngspice in batch mode would otherwise run the analysis again."""
    text = run_deck.read_text()
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise WaveError(f"{run_deck}: no .end")
    vectors = " ".join(NODES.values())
    control = [
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {data_name} {vectors}",
        "quit",
        ".endc",
    ]
    lines[ends[-1]:ends[-1]] = control
    folder.mkdir(parents=True, exist_ok=True)
    for included in run_deck.parent.glob("*.spice"):
        shutil.copy(included, folder / included.name)
    deck = folder / "wave.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_figures(log_text, names):
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise WaveError(f"unreadable figure: {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise WaveError(f"no {', '.join(missing)} in the log")
    return figures


# Waveform text

def read_wave(path):
    """wrdata text with one time column: {name: [values]}, names as NODES gives them."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise WaveError(str(error)) from None
    if len(lines) < 3:
        raise WaveError(f"{path}: too few lines")
    header, rows = lines[0], lines[1:]
    columns = {}
    for index, name in enumerate(header):
        columns[name.lower()] = index
    wanted = {"time": "time", **{label: vector.lower() for label, vector in NODES.items()}}
    missing = [vector for vector in wanted.values() if vector not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    wave = {label: [] for label in wanted}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveError(f"{path}:{number}: {len(row)} values for {len(header)} columns")
        try:
            for label, vector in wanted.items():
                wave[label].append(float(row[columns[vector]]))
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable value") from None
    if any(later <= earlier for earlier, later in zip(wave["time"], wave["time"][1:])):
        raise WaveError(f"{path}: time does not rise")
    return wave


# Strobe sampling

def rising_crossing(time, signal, level, after):
    """First time after `after` at which signal rises through level, linearly interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = signal[index - 1], signal[index]
        if low < level <= high:
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    raise WaveError(f"no rising crossing of {level:g} after {after:g} s")


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise WaveError(f"{moment:g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    return signal[-1]


def strobe_differences(wave, edges, vdd):
    """SA_IN minus SA_INN when SAE first rises through 10% of VDD after each clock edge, in volts."""
    differences = []
    for edge in edges:
        strobe = rising_crossing(wave["time"], wave["SAE"], 0.1 * vdd, edge)
        differences.append((strobe, value_at(wave["time"], wave["SA_IN"], strobe)
                            - value_at(wave["time"], wave["SA_INN"], strobe)))
    return differences


def deck_parameters(deck_text):
    parameters = {}
    in_cycles = {}
    for line in deck_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([0-9.eE+-]+)(?=\s|$)", line):
                parameters[name] = float(value)
            for name, value in re.findall(r"(edge\d+)=\{([^}]*)\}", line):
                in_cycles[name] = value
    # edges after the first are written in the deck's cycle, which the supply chooses
    if in_cycles and "vdd" in parameters:
        sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
        from stimulus import PlanError, resolve
        for name, value in in_cycles.items():
            try:
                parameters[name] = resolve(deck_text, "{" + value + "}", parameters["vdd"])
            except PlanError as error:
                raise WaveError(f"{name}: {error}") from None
    for name in ("vdd", "edge1", "edge2", "edge3"):
        if name not in parameters:
            raise WaveError(f"the deck sets no {name}")
    return parameters


# Plot

def plot(wave, differences, parameters, caption, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    nanoseconds = [moment * 1e9 for moment in wave["time"]]
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(7.5, 6.4), dpi=100)
    panels = (
        (("CLK", "PRE_N"), "V"),
        (("far wordline 40", "SAE"), "V"),
        (("SA_IN", "SA_INN"), "V"),
        (("DOUT",), "V"),
    )
    for axis, (labels, unit) in zip(axes, panels):
        for label in labels:
            axis.plot(nanoseconds, wave[label], linewidth=1.0, label=label)
        axis.set_ylabel(unit)
        axis.legend(loc="upper right", fontsize=7, ncol=len(labels))
        axis.grid(alpha=0.3)
    names = ("0-read, aggressor", "1-read, victim", "0-read, victim")
    for (strobe, difference), name in zip(differences, names):
        axes[2].axvline(strobe * 1e9, color="grey", linewidth=0.6, linestyle=":")
        axes[2].annotate(f"{name}\n{1000 * difference:+.1f} mV", (strobe * 1e9, 0.45),
                         fontsize=7, ha="center")
    axes[2].set_ylim(0.3, 1.15)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(textwrap.fill(caption, 120), fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="one run's folder, such as build/datasheet/wave/spec/xcase6/slow_vdd_1.08")
    parser.add_argument("--work", type=pathlib.Path, required=True, help="folder for the deck copy and its output")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--startup", type=pathlib.Path, required=True, help="the run's folder of its ngspice start-up file")
    parser.add_argument("--caption", required=True)
    arguments = parser.parse_args()
    try:
        run_log = (arguments.run / "run.log").read_text()
        logged = read_figures(run_log, ("sm0_mv", "sm1_mv", "errors"))
        deck = deck_copy(arguments.run / "run.sp", arguments.work)
        startup = arguments.startup.resolve()
        if not (startup / ".spiceinit").is_file():
            raise WaveError(f"{startup}: no .spiceinit")
        # The copy loads the kit's device models through the run's own start-up file.
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(startup)}
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=arguments.work, capture_output=True, text=True,
                                env=environment)
        (arguments.work / "wave.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise WaveError(f"ngspice stopped with {result.returncode}, see {arguments.work / 'wave.log'}")
        copied = read_figures(result.stdout, ("sm0_mv", "sm1_mv", "errors"))
        if any(abs(copied[name] - logged[name]) > 0.05 for name in logged):
            raise WaveError(f"the deck copy gives {copied}, the run {logged}")
        parameters = deck_parameters(deck.read_text())
        wave = read_wave(arguments.work / "wave.txt")
        differences = strobe_differences(wave, [parameters[f"edge{n}"] for n in (1, 2, 3)], parameters["vdd"])
        sampled_sm1 = 1000 * differences[1][1]
        if not math.isclose(sampled_sm1, logged["sm1_mv"], abs_tol=1.0):
            raise WaveError(f"SM1 from the saved waveform is {sampled_sm1:.2f} mV, the run's {logged['sm1_mv']:.2f} mV")
        plot(wave, differences, parameters, arguments.caption, arguments.out)
    except (WaveError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"{arguments.out}: SM0 {logged['sm0_mv']:.1f} mV, SM1 {logged['sm1_mv']:.1f} mV, wrong reads {logged['errors']:g}")


if __name__ == "__main__":
    main()
