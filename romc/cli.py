"""Command line of the ROM compiler."""

import argparse
import os
import pathlib
import sys

from .array import words_to_cells
from .cases import write_cases
from .image import ImageError, read_image
from .model import AGREEMENT_MV, FITTED, SENSING_MARGIN_MV, Fit, column_worst_margins
from .plans import KINDS, PlanError, make_plan
from .reports import band_warnings, columns_csv, viamap_text
from .segmentation import Array
from .strip import strip_text, wrapper_text



def compile_image(image, out, plan_kind=None, fitted=FITTED):
    try:
        words = read_image(image)
        fit = Fit.read(fitted)
    except ImageError as error:
        print(error, file=sys.stderr)
        return 2
    except (OSError, ValueError) as error:
        print(f"romc: the model's fitted values cannot be read: {error}", file=sys.stderr)
        return 2

    array = Array(words_to_cells(words))
    predicted = column_worst_margins(fit, array.cells, [column.continuous for column in array.columns],
                                     [column.dummies for column in array.columns])
    floor = SENSING_MARGIN_MV + AGREEMENT_MV
    short = [index for index, margin in enumerate(predicted) if margin < floor]
    if short:
        for index in short:
            print(f"romc: {image}: column {index} has a predicted margin of {predicted[index]:.1f} mV at slow, "
                  f"under {floor:.0f} mV", file=sys.stderr)
        return 2
    name = os.path.splitext(os.path.basename(image))[0]
    outputs = {
        "viamap.txt": viamap_text(array, image),
        "columns.csv": columns_csv(array, predicted),
        "strip.sp": strip_text(array, image, name),
        "strip.inc": wrapper_text(name),
    }
    if plan_kind:
        try:
            outputs["plan.inc"] = make_plan(array, plan_kind).text(image)
        except PlanError as error:
            print(f"{image}: no {plan_kind} plan: {error}", file=sys.stderr)
            return 2

    # Write only after every check has passed
    os.makedirs(out, exist_ok=True)
    for name, text in outputs.items():
        with open(os.path.join(out, name), "w", encoding="ascii", newline="\n") as handle:
            handle.write(text)

    for line in band_warnings(array):
        print(line, file=sys.stderr)
    segmented = sum(not column.continuous for column in array.columns)
    outside = sum(not column.in_band for column in array.columns)
    print(f"romc: {image}: {segmented} segmented, {len(array.columns) - segmented} continuous, "
          f"{outside} out of band, written to {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="romc", description="Arisegrom ROM compiler")
    commands = parser.add_subparsers(dest="command", required=True)

    compile_parser = commands.add_parser("compile", help="compile an image into a via map, report and strip")
    compile_parser.add_argument("image")
    compile_parser.add_argument("--out", required=True)
    compile_parser.add_argument("--plan", choices=KINDS)
    compile_parser.add_argument("--fitted", type=pathlib.Path, default=FITTED, help="the model's fitted values")

    cases_parser = commands.add_parser("cases", help="write the generated test images")
    cases_parser.add_argument("--out", required=True)
    cases_parser.add_argument("--fitted", type=pathlib.Path, default=FITTED,
                              help="the model's fitted values, which rank the default image's columns")

    arguments = parser.parse_args(argv)
    if arguments.command == "compile":
        return compile_image(arguments.image, arguments.out, arguments.plan, arguments.fitted)

    for name in write_cases(arguments.out, arguments.fitted):
        print(os.path.join(arguments.out, name))
    return 0
