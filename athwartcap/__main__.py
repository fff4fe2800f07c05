import argparse
import sys

from athwartcap import agreement, datasheet, design, files, halfmodel, negres, plots, post, rst, screen, screenmodel
from athwartcap import skrf_check, touchstone

NEGRES_FOLDER = design.ROOT / "build" / "negres"


class CommandError(ValueError):
    pass


# Errors of the project's modules and of reading the files named on the command line, each
# reported on one line. Any other exception is a bug, so it keeps its traceback.
ERRORS = (CommandError, agreement.AgreementError, datasheet.DatasheetError, negres.SpiceError, plots.PlotError,
          post.PostError, rst.BlockError, skrf_check.CheckError, touchstone.TouchstoneError, *screen.ERRORS,
          UnicodeDecodeError)


def png_output(path, option):
    """A PNG to write, refused before the run when its folder is missing."""
    path = files.check_output(path, CommandError)
    if path.suffix.lower() != ".png":
        raise CommandError(f"{option} {path}: the plot is written as PNG, so the name must end in .png")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="athwartcap")
    commands = parser.add_subparsers(dest="command", required=True)

    routh_command = commands.add_parser("routh", help="Routh-Hurwitz studies")
    studies = routh_command.add_subparsers(dest="study", required=True)
    negres_command = studies.add_parser("negres", help="section 3 of the stability paper")
    negres_command.add_argument("--folder", help="run folders for ngspice (default build/negres in the repository)")
    negres_command.add_argument("--plot", help="write the stable region as PNG")

    stability_command = commands.add_parser("stability", help="stability figures")
    stability_studies = stability_command.add_subparsers(dest="study", required=True)
    compare_command = stability_studies.add_parser("compare", help="athwartcap.stability against scikit-rf")
    compare_command.add_argument("cases", nargs="+", help="Touchstone files (.s2p, .s4p)")

    plot_command = commands.add_parser("plot", help="plots of a bench run")
    plot_studies = plot_command.add_subparsers(dest="study", required=True)
    sparam_command = plot_studies.add_parser("sparam", help="mu, S21 and S11 of a sparam run folder")
    sparam_command.add_argument("folder")
    sparam_command.add_argument("--out", required=True, help="PNG to write")
    sparam_command.add_argument("--title", default="cascode_driver sparam bench")

    model_command = commands.add_parser("model", help="the analytic half-circuit model")
    model_studies = model_command.add_subparsers(dest="study", required=True)
    model_compare = model_studies.add_parser("compare", help="the model against the second simulation table")
    model_compare.add_argument("--table", help="second simulation table (default tests/cases/second_simulation.csv)")
    model_compare.add_argument("--write-report", action="store_true", help="write the tables into doc/sizing_report.rst")
    model_studies.add_parser("neutralisation", help="C_N per leg at the cascode node, from the tables")
    model_benchmark = model_studies.add_parser("benchmark", help="speed of the screen evaluator on a random sample")
    model_benchmark.add_argument("--count", type=int, default=2000)
    model_benchmark.add_argument("--corner", default="tt")
    model_benchmark.add_argument("--seed", type=int)
    model_benchmark.add_argument("--stable-first", action="store_true",
                                 help="sweep mu only for candidates with every Routh verdict stable")

    screen_command = commands.add_parser("screen", help="the analytic screen of the sizing grid")
    screen_studies = screen_command.add_subparsers(dest="study", required=True)
    screen_run = screen_studies.add_parser("run", help="screen the grid and rank the survivors")
    screen_run.add_argument("--grid", choices=("full", "small"), default="full")
    screen_run.add_argument("--out", help="folder of the ranked table (default build/screen)")
    screen_run.add_argument("--ceiling", action="store_true", help="also the gain ceiling per corner")
    screen_run.add_argument("--write-report", action="store_true", help="write the tables into doc/sizing_report.rst")
    screen_agreement = screen_studies.add_parser("agreement", help="the screen's mu verdicts against ngspice")
    screen_agreement.add_argument("--cases", help="case file (default tests/cases/screen_agreement.csv)")
    screen_agreement.add_argument("--corner", choices=agreement.SCREEN_CORNERS, help="corner of the runs (default tt)")
    screen_agreement.add_argument("--table", help="ngspice figures (default tests/cases/screen_agreement_ngspice.csv "
                                                  "at tt, by corner at the others)")
    screen_agreement.add_argument("--times", help="wall times of the runs (default by corner)")
    screen_agreement.add_argument("--write-cases", action="store_true", help="write the case file and stop")
    screen_agreement.add_argument("--run", action="store_true", help="run signoff sim on every candidate first")

    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except ERRORS as error:
        text = " ".join(str(error).split())
        print(f"{arguments.command} {arguments.study}: error: {text}", file=sys.stderr)
        return 1


def run(arguments):
    if arguments.command == "routh" and arguments.study == "negres":
        if arguments.plot:
            png_output(arguments.plot, "--plot")
        folder = NEGRES_FOLDER if arguments.folder is None else arguments.folder
        disagreements = negres.report(folder, arguments.plot)
        if disagreements:
            print(f"{disagreements} case(s) where ngspice and the Routh test disagree", file=sys.stderr)
            return 1
    elif arguments.command == "stability" and arguments.study == "compare":
        failures = skrf_check.report(arguments.cases)
        if failures:
            print(f"{failures} figure(s) at or above {skrf_check.TOLERANCE:g}", file=sys.stderr)
            return 1
    elif arguments.command == "model" and arguments.study == "compare":
        options = ["--table", arguments.table] if arguments.table else []
        return agreement.main(options + (["--write-report"] if arguments.write_report else []))
    elif arguments.command == "screen" and arguments.study == "agreement":
        options = [word for key in ("cases", "corner", "table", "times") if getattr(arguments, key)
                   for word in (f"--{key}", getattr(arguments, key))]
        options += ["--write-cases"] if arguments.write_cases else []
        options += ["--run"] if arguments.run else []
        return agreement.screen_main(options)
    elif arguments.command == "model" and arguments.study == "neutralisation":
        leg, side = halfmodel.neutralisation(design.load())
        print(f"C_N per leg {leg * 1e15:.2f} fF, a square cap_cmim of {side:.2f} um at tt")
    elif arguments.command == "screen" and arguments.study == "run":
        options = ["--grid", arguments.grid] + (["--out", arguments.out] if arguments.out else [])
        options += ["--ceiling"] if arguments.ceiling else []
        options += ["--write-report"] if arguments.write_report else []
        return screen.main(options)
    elif arguments.command == "model" and arguments.study == "benchmark":
        seed = arguments.seed if arguments.seed is not None else screenmodel.SAMPLE_SEED
        print(screenmodel.report(arguments.count, arguments.corner, seed, arguments.stable_first))
    elif arguments.command == "plot" and arguments.study == "sparam":
        plots.sparam(arguments.folder, png_output(arguments.out, "--out"), arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
