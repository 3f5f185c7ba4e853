"""The clvtbench command."""

import argparse
import sys

from . import adder, betweencheck, config, guard, maxload, pending, runner, stagereport, study, sweep, windows, wirereport


def workers(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"invalid int value: {text!r}") from None
    if value < 0:
        raise argparse.ArgumentTypeError("must be 0 (one a core) or more")
    return value


def parser():
    top = argparse.ArgumentParser(prog="clvtbench")
    commands = top.add_subparsers(dest="command", required=True)

    def add(name, help_text):
        return commands.add_parser(name, help=help_text, description=help_text)

    def build(command):
        command.add_argument("--build", help="build folder (default: build/ in this tree)")

    def jobs(command, default="one a core"):
        command.add_argument("--jobs", type=workers, default=0, help=f"sessions side by side (default: {default})")

    def dry_run(command):
        command.add_argument("--dry-run", action="store_true",
                             help="print the run key, the folder it would read and the sessions planned, and run "
                                  "nothing")

    # characterisation
    for name, help_text in (("run", "characterise the cells and write Liberty, or reuse the finished run of its key"),
                            ("liberty", "write Liberty again from the last finished run"),
                            ("report", "write the cells report from the last finished run and signoff's report")):
        command = add(name, help_text)
        command.add_argument("--config", default=config.CONFIGS / "reference.toml")
        build(command)
        if name == "report":
            command.add_argument("--out", default=config.ROOT / "reports" / "cells.md")
        else:
            command.add_argument("--cells", nargs="+", help="cell names (default: every configured cell)")
        if name == "run":
            jobs(command)
            dry_run(command)
            command.add_argument("--fresh", action="store_true",
                                 help="run every session again although a finished run of the same key is there")

    listing = add("pending", "print signoff/pending and fail on an accuracy gate there, or on a left-out cell and its "
                             "known omission without each other")
    listing.add_argument("path", nargs="?")
    listing.add_argument("--omissions", help="known omissions (default: configs/known_omissions.toml)")
    listing.add_argument("--signoff", help="a signoff report.json whose OPEN verdict must rest on known omissions only")

    # studies and checks
    command = add("max-load", f"measure each cell's max_load: the largest load with every output transition within "
                              f"{maxload.LIMIT:g} ns for a {maxload.SLEW:g} ns input at {maxload.CORNER}")
    command.add_argument("cells", nargs="*", help="cell names (default: every configured cell)")
    build(command)
    jobs(command, "one a core, at most one a cell")
    dry_run(command)

    command = add("ladder-guard", "check each ladder's resistance and capacitance in ngspice by hand values")
    command.add_argument("ladders", nargs="*", help="ladder names (default: every configured ladder)")
    command.add_argument("--strict", action="store_true",
                         help=f"exit 1 when a figure is past {guard.TOLERANCE_PCT:g} %%")

    for name, help_text, out, reuse in (
            ("step-study", "choose the maximum step of a point by a convergence study", study.REPORT,
             "judge the sessions of the last study again, from its folder, instead of running them"),
            ("wires-report", "time the slowest stage point, check its step and write reports/wires.md",
             wirereport.REPORT, "write the report again from the last run's folder, instead of running it")):
        command = add(name, help_text)
        build(command)
        jobs(command)
        command.add_argument("--out", default=out)
        command.add_argument("--reuse", action="store_true", help=reuse)
        dry_run(command)

    # stage sweep and inversion
    def stage_choice(command):
        command.add_argument("--config", default=config.CONFIGS / "reference.toml")
        build(command)
        command.add_argument("--cells", nargs="+", help="cell names (default: every configured cell)")
        command.add_argument("--ladders", nargs="+", help="ladder names (default: every configured ladder)")
        command.add_argument("--sample", action="store_true",
                             help="the CI sample that configs/stages.toml names, in place of --cells and --ladders")

    command = add("sweep", "run every stage over the supplies and temperatures of configs/stages.toml, or reuse the "
                           "finished run of its key")
    stage_choice(command)
    jobs(command)
    dry_run(command)
    command.add_argument("--fresh", action="store_true",
                         help="run every session again although a finished run of the same key is there")
    command.add_argument("--check-inversions", action="store_true",
                         help="check every inversion voltage of the run by fresh decks either side of it")

    command = add("inversion-check", f"check one inversion of each output edge on {sweep.CI_LADDER} in the finished "
                                     "sample run by fresh decks, and print the figures that signoff reads")
    command.add_argument("--config", default=config.CONFIGS / "reference.toml")
    build(command)
    jobs(command)

    command = add("stages-report", "write reports/stages.md from a finished sweep run")
    stage_choice(command)
    command.add_argument("--out", default=stagereport.REPORT)

    # use cases, and tables between their index points
    for name, help_text in (
            ("window-study", "run every candidate window and slew cap of every use case, or reuse the finished run of "
                             "its key, and write reports/use-case-windows.md"),
            ("use-cases", "run the fit and unseen points of every use case at its written window, or reuse the "
                          "finished run of its key, and write, judge and install each use-case Liberty"),
            ("between", "run every table of every corner at points between its index points, or reuse the "
                        "finished run of its key, and judge the installed Liberty against them")):
        command = add(name, help_text)
        command.add_argument("--config", default=config.CONFIGS / "reference.toml")
        build(command)
        jobs(command)
        dry_run(command)
        command.add_argument("--fresh", action="store_true",
                             help="run every session again although a finished run of the same key is there")
        if name == "window-study":
            command.add_argument("--out", default=windows.STUDY_REPORT)
        if name == "between":
            command.add_argument("--sample", action="store_true",
                                 help="the CI sample that configs/between.toml names, in place of every cell and "
                                      "corner")

    command = add("use-cases-report", "write reports/use-cases.md from the finished use-case run")
    command.add_argument("--config", default=config.CONFIGS / "reference.toml")
    build(command)
    command.add_argument("--out", default=windows.USE_CASE_REPORT)
    command.add_argument("--fault-gate", help="gate.json of the same run made in a copy with the planted k_temp fault, "
                                              "whose figures the report gives beside the clean ones")

    for name, help_text in (
            ("unseen-check", "judge each installed use-case Liberty in OpenSTA at the unseen points of the finished "
                             "use-case run, and print the figures that signoff reads"),
            ("between-check", "judge the installed Liberty of the sample's corners against the finished sample run "
                              "between index points, and print the figures that signoff reads")):
        command = add(name, help_text)
        command.add_argument("--config", default=config.CONFIGS / "reference.toml")
        build(command)
        jobs(command, "one a core")

    # the adder
    command = add("adder", "map the adder with each installed Liberty, prove it equal to its RTL, time its paths in "
                           "OpenSTA and ngspice, and print the figures that signoff reads")
    build(command)
    jobs(command, "one a core")
    command.add_argument("--corner", help="a signoff corner: time only the Liberty of that name and the others of "
                                          "its section, supply and temperature, and print their worst as one figure")
    command = add("adder-report", "write reports/adder.md from the adder bench's last result")
    build(command)
    command.add_argument("--out", default=adder.REPORT)
    return top


ACTIONS = {"run": runner.characterise, "liberty": runner.rewrite, "report": runner.write_report,
           "max-load": maxload.command, "ladder-guard": guard.command, "step-study": study.command,
           "wires-report": wirereport.command, "sweep": sweep.command, "inversion-check": sweep.check_command,
           "stages-report": stagereport.command, "window-study": windows.study_command,
           "use-cases": windows.use_cases_command, "unseen-check": windows.check_command,
           "use-cases-report": windows.report_command, "adder": adder.command, "adder-report": adder.report_command,
           "between": betweencheck.run_command, "between-check": betweencheck.check_command}


def main(argv=None):
    arguments = parser().parse_args(sys.argv[1:] if argv is None else list(argv))
    if arguments.command == "pending":
        return pending.main(([arguments.path] if arguments.path else [])
                            + (["--omissions", arguments.omissions] if arguments.omissions else [])
                            + (["--signoff", arguments.signoff] if arguments.signoff else []))
    return runner.command(arguments.command, ACTIONS[arguments.command], arguments,
                          folder_kept=arguments.command != "ladder-guard")


if __name__ == "__main__":
    sys.exit(main())
