"""python -m belowrail: char, vth and reduce (mc, sta and report follow)."""
import argparse
import sys
from pathlib import Path


def _command_errors():
    """Errors that stop a command on its input, the kit or a failed run; each names its file or value."""
    from belowrail.char import arcs, cells, corners, criterion, flow, inventory, pool, scaling, search, spice, vth
    from belowrail import units
    return (corners.CornerError, arcs.LibertyError, spice.SpiceError, flow.CharacterisationError, cells.CellError,
            inventory.InventoryError, units.UnitError, criterion.CheckError, search.SearchError, scaling.ScalingError, vth.ThresholdError,
            pool.JobsError, OSError)


def _char(arguments):
    from belowrail.char import flow, report
    from belowrail.char.corners import CI_CORNERS, corner, factor_cells
    cells = arguments.cells.split(",")
    corners = arguments.corners.split(",") if arguments.corners else CI_CORNERS

    # every corner known before the first run
    for name in corners:
        corner(name)

    if arguments.edge and not arguments.check_constraints:
        print("belowrail char: --edge is the release mode of --check-constraints, given without it", file=sys.stderr)
        return 2
    if arguments.check_constraints:
        from belowrail.char.independent import check_command
        status, held = check_command(cells, corners, arguments.libraries, arguments.netlists,
                                     Path(arguments.build, "check-constraints").resolve(),
                                     arguments.report or "build/reports", arguments.jobs, edge=arguments.edge)
        for name, holds in held.items():
            print(f"{name}: 10 ps {'holds' if holds else 'does not hold'} at every checked point")
        return status
    if arguments.definition_study:
        from belowrail.char.definition import study_command
        names = corners if arguments.corners else [flow.REFERENCE_CORNER]
        return study_command(cells, names, arguments.netlists, Path(arguments.build, "definition-study").resolve(),
                             arguments.report or "build/reports", arguments.jobs,
                             f"python -m belowrail char --definition-study --cells {','.join(cells)} --corners "
                             f"{','.join(names)} --jobs {arguments.jobs}")
    # the corner's transition index scale is taken over the corner file's cells, whichever are built
    netlists = {cell: Path(arguments.netlists, f"{cell}.spice").resolve()
                for cell in dict.fromkeys(cells + list(factor_cells()))}
    absent = [str(path) for path in netlists.values() if not path.is_file()]
    if absent:
        print(f"belowrail char: netlist missing: {', '.join(absent)} (make extract writes them)", file=sys.stderr)
        return 2
    generator = f"python -m belowrail char --cells {','.join(cells)} --corners {','.join(corners)}"
    if arguments.release:
        # a release library is judged as committed, so it names the commit that built it; the CI
        # sample does not, since it is compared whole with its committed copy
        generator += f"` at commit `{flow.commit()}"
    if arguments.checks:
        generator = generator.replace(f" --corners {','.join(corners)}", f" --corners {','.join(corners)} --checks")
    written, pool = flow.run(cells, corners, netlists, arguments.out, Path(arguments.build).resolve(),
                             arguments.jobs, generator, arguments.checks)
    for path, results in written:
        print(f"wrote {path}")
        if arguments.report:
            target = report.write(Path(arguments.report), results, generator, pool, path)
            print(f"wrote {target}")
    failed = [item for _, results in written for result in results for item in result.left_out]
    for item in failed:
        print(f"left out: {item}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    from belowrail.mpr import reduce
    if argv[:1] == ["reduce"]:
        return reduce.main(argv[1:])
    parser = argparse.ArgumentParser(prog="belowrail")
    commands = parser.add_subparsers(dest="command", required=True)
    jobs_help = ("ngspice processes at once, 1 or more (default BELOWRAIL_JOBS, else the processors this process "
                 "may run on)")
    char = commands.add_parser("char", help="characterise cells and write Liberty")
    char.add_argument("--cells", default="sg13g2_dfrbp_1")
    char.add_argument("--corners", default="")
    char.add_argument("--netlists", default="build/extracted")
    char.add_argument("--out", default="build/lib")
    char.add_argument("--build", default="build/char")
    char.add_argument("--report", default="")
    char.add_argument("--jobs", default=None, help=jobs_help)
    char.add_argument("--release", action="store_true", help="name the commit in the library's first lines")
    char.add_argument("--check-constraints", action="store_true",
                      help="the independent check of the written timing checks in --libraries/<corner>/: a pair "
                           "of runs 10 ps either side of the table at three points a table")
    char.add_argument("--edge", action="store_true",
                      help="with --check-constraints: also find each point's edge to 1 ps (the release check)")
    char.add_argument("--libraries", default="lib")
    char.add_argument("--definition-study", action="store_true",
                      help="the least passing offset of each timing check under other pass rules at three of the "
                           "kit's grid points, against the kit's tables (a kit corner, typ_1p20V_25C by default)")
    char.add_argument("--checks", action="store_true",
                      help="also measure the timing checks (setup, hold, recovery, removal, min_pulse_width)")
    vth = commands.add_parser("vth", help="threshold of the lv devices, the low-supply corner list and the "
                                          "supply scaling of sg13g2_dfrbp_1")
    vth.add_argument("--build", default="build/char")
    vth.add_argument("--corner-file", default=str(Path(__file__).parent / "char" / "corners.toml"))
    vth.add_argument("--report", default="reports/vth.md")
    vth.add_argument("--jobs", default=None, help=jobs_help)
    # listed for its purpose only: belowrail reduce is read by its own parser above
    commands.add_parser("reduce", help=reduce.parser().description, add_help=False)
    arguments = parser.parse_args(argv)

    from belowrail.char.pool import job_count, workers
    try:
        arguments.jobs = workers() if arguments.jobs is None else job_count(arguments.jobs, "--jobs")
        if arguments.command == "char":
            return _char(arguments)
        from belowrail.char import vth as vth_command
        vth_command.main(arguments)
        return 0
    except _command_errors() as error:
        # a one-line message in place of the traceback, as reduce gives
        print(f"belowrail {arguments.command}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
