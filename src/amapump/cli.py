"""The amapump command."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import __version__
from .design import DesignError, load


def _write_all(directory, files):
    """Write {name: bytes} into directory so that either all files land or none."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, data in files.items():
            handle, temporary = tempfile.mkstemp(dir=directory, prefix=f".{name}.")
            with os.fdopen(handle, "wb") as stream:
                stream.write(data)
            staged.append((temporary, directory / name))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, final in staged:
        os.replace(temporary, final)
    return [final for _, final in staged]


def _gds_bytes(layout):
    handle, temporary = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        return Path(temporary).read_bytes()
    finally:
        os.unlink(temporary)


def tile(args):
    from .tile import layouts

    design = load(args.design)
    files = {f"{cell}.gds": _gds_bytes(layout) for cell, layout in layouts(design).items()}
    for path in _write_all(args.output, files):
        print(f"wrote {path}")


def netlist(args):
    from .netlist import netlists

    design = load(args.design)
    files = {f"{cell}.spice": text.encode() for cell, text in netlists(design, args.design).items()}
    if args.spec:
        from .bench_parameters import bench_parameters

        if f"{design.name}.spice" not in files:
            raise DesignError(f"{args.design} has no logic strip, so there is no whole pump to write bench "
                              "parameters for")
        files[f"{design.name}_bench.spice"] = bench_parameters(design, args.spec, args.design).encode()
    for path in _write_all(args.output, files):
        print(f"wrote {path}")


def floorplan(args):
    from .tile import floorplan as sizes

    design = load(args.design)
    for cell, (width, height) in sizes(design).items():
        print(f"{cell}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def characterise(args):
    from .devices import characterise as run

    output, table = run(args.limits, args.config, args.jobs, args.work, args.output,
                        report=lambda line: print(line, flush=True))
    dropped = [(kind, entry) for kind, device in table["devices"].items() for entry in device["dropped"]]
    for kind, entry in dropped:
        print(f"dropped {kind} {entry['w_um']:g} x {entry['l_um']:g} um at {entry['corner']}: {entry['reason']}")
    print(f"wrote {output} ({output.stat().st_size} bytes, {len(dropped)} dropped size corners)")


def size(args):
    import json

    from .size import run

    def progress(generation, generations, evaluations, best):
        if generation % 10 == 0 or generation == generations:
            print(f"generation {generation}/{generations}, {evaluations} sizings, best fitness {best:.6f}", flush=True)

    processes = [word for word in args.corners.split(",") if word]
    try:
        temps = [float(word) if "." in word else int(word) for word in args.temps.split(",") if word]
    except ValueError:
        raise DesignError(f"--temps {args.temps!r} is not a list of temperatures") from None
    content, report, _, result = run(args.spec, args.spec, processes, temps, progress)
    files = {"pump.json": (json.dumps(content, indent=2) + "\n").encode(), "report.md": report.encode()}
    for path in _write_all(args.output, files):
        print(f"wrote {path}")
    print(f"worst-corner efficiency at the binding point: {-100 * result.fitness:.1f} %"
          if result.fitness < 0 else "amapump: no sizing met every constraint; see the report", flush=True)
    return 0 if result.fitness < 0 else 1


def logic_runs(args):
    from . import logicruns
    from .spec import load as load_spec

    design = load(args.design)
    spec = load_spec(args.spec)
    which = [word for word in args.only.split(",") if word]
    unknown = sorted(set(which) - {"deadtime", "boost", "stress", "leak", "points"})
    if unknown:
        raise DesignError(f"--only names no run kind {', '.join(unknown)}")
    corners = [word for word in args.corners.split(",") if word]
    runs = logicruns.run_set(design, which, corners, spec)
    if args.rails:
        rails = {float(word) for word in args.rails.split(",")}
        runs = [run for run in runs if not run.name.startswith("deadtime") or run.vout in rails]
    if not runs:
        raise DesignError("no run was chosen")
    print(f"{len(runs)} runs, {args.jobs} at a time", flush=True)
    try:
        outputs = logicruns.execute(design, runs, spec.limits_path, args.extracted, args.work, args.jobs,
                                    progress=lambda line: print(line, flush=True))
        generator = (f"amapump logic-runs {args.design} --spec {args.spec} --only {args.only} "
                     f"--corners {args.corners}" + (f" --rails {args.rails}" if args.rails else ""))
        text, misses = logicruns.report(design, runs, outputs, spec, args.spec, generator, args.extracted)
    except (logicruns.RunError, ValueError) as error:
        raise DesignError(str(error)) from None
    for path in _write_all(args.output, {"report.md": text.encode()}):
        print(f"wrote {path}")
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if (args.check and misses) else 0


def bench_compare(args):
    from . import bench_compare as compare
    from .spec import load as load_spec

    design = load(args.design)
    spec = load_spec(args.spec)
    netlists = {"schematic": args.schematic, "extracted": args.extracted}
    listed = compare.listed_misses(args.pending)
    results, notes = compare.compare(design, spec, args.load, args.leak, netlists, args.work)
    judged = compare.verdicts(results, listed)
    generator = f"amapump bench-compare {args.design} --spec {args.spec} --load {args.load} --leak {args.leak}"
    for path in _write_all(args.output, {"report.md": compare.report(results, notes, generator, listed).encode()}):
        print(f"wrote {path}")
    for item, verdict, _ in judged:
        print(compare.summary(item, verdict))
    return 1 if any(fails for *_, fails in judged) else 0


def control_table(args):
    import json

    from . import control
    from .spec import load as load_spec

    design = load(args.design)
    spec = load_spec(args.spec)
    try:
        devices = json.loads(spec.devices_path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{spec.devices_path} is missing; run make characterise") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DesignError(f"{spec.devices_path} can't be read: {error}") from None
    table = control.build_table(design, args.extracted, devices, f"amapump control-table {args.design}")
    print(f"wrote {control.write_table(table, args.output)}")


BENCH_FIGURES = {"load": ["vout", "efficiency", "pin", "pout", "pclk", "ictrl"], "leak": ["ileak"],
                 "mc": ["vout", "reach"]}


def _bench_runs(args, benches, out, **options):
    from . import benchrun

    design = load(args.design)
    benchrun.check_build(".", design)
    text = benchrun.simulate(args.config, benches, out, progress=print, **options)
    for line in text.splitlines():
        if line.startswith(("row ", "SIGNOFF", "Not a sign-off")):
            print(line)
    runs = benchrun.figures(out)
    names = [name for bench in benches for name in BENCH_FIGURES[bench]]
    print(benchrun.table(runs, list(dict.fromkeys(names))))
    return 0


def bench(args):
    from . import benchrun

    corner = benchrun.corner_name(args.limits, args.corner, args.temp)
    return _bench_runs(args, ["load", "leak"], Path(args.output), corner=corner)


def mc(args):
    from . import benchrun

    if args.runs < 2:
        raise DesignError(f"--runs {args.runs}: a mismatch run needs 2 samples or more")
    if args.temp is not None and not args.corner:
        raise DesignError("--temp needs --corner, the process to take it at")
    corner = benchrun.corner_name(args.limits, args.corner, args.temp) if args.corner else None
    row, vreach = benchrun.reach_row(args.limits)
    design = load(args.design)
    benchrun.check_build(".", design)

    # At another corner than the row's own the samples start from that corner's predicted steady
    # state, because the bench parameter file holds the typical one and the short window can't
    # make up the difference.
    at = {"vin": args.vin}
    if corner and corner != benchrun.sample_corner(args.limits, row):
        entry = benchrun.limits_row(args.limits, row)
        conditions = {name: float(value) for name, value in entry.get("at", {}).items() if name != "vreach"}
        conditions["vin"] = args.vin
        at["start_offset"] = _predicted_shift(design, args.spec, args.limits, corner, conditions)
        print(f"the model's steady state at {corner} lies {1e3 * at['start_offset']:+.1f} mV from the bench "
              "parameter file's, and the samples start there")

    # a missed yield row, or one that some samples gave no figure for, still leaves the other
    # samples' figures; the summary is made from them and names the samples without one
    out = Path(args.output)
    text = benchrun.simulate(args.config, ["mc"], out, corner=corner, samples=args.runs, seed=args.seed,
                             at=at, progress=print, total=args.runs, misses_ok=True, unvalued_ok=True)
    for line in text.splitlines():
        if line.startswith(("row ", "SIGNOFF", "Not a sign-off")):
            print(line)
    print(benchrun.table(benchrun.figures(out), BENCH_FIGURES["mc"]))

    summary = benchrun.mc_summary(benchrun.sample_figures(out, args.runs), vreach)
    report = benchrun.mc_report(summary, row, corner or benchrun.sample_corner(args.limits, row), args.vin, args.seed)
    print(report, end="")
    for path in _write_all(out, {"summary.md": report.encode()}):
        print(f"wrote {path}")
    if summary["unprinted"]:
        print(f"{len(summary['unprinted'])} of {summary['count']} samples printed no figure", file=sys.stderr)
    unvalued = [line for line in text.splitlines() if benchrun.ROW_UNVALUED.match(line)]
    return 1 if benchrun.missed_rows(text) or unvalued or summary["unprinted"] else 0


def _predicted_shift(design, spec_path, limits, corner_name, conditions):
    """Volts from the bench parameter file's steady state (the typical corner's) to the model's at this corner."""
    from .bench_parameters import load_point as model_point, sized_model
    from .spec import load as load_spec

    spec = load_spec(spec_path)
    corners = {corner.name: corner for corner in spec.corners}
    if corner_name not in corners:
        raise DesignError(f"the specification has no corner {corner_name}")
    ratio, vin, iload = int(conditions["ratio"]), float(conditions["vin"]), float(conditions["iload"])
    here = model_point(*sized_model(design, spec, corners[corner_name]), design, ratio, vin, iload)
    typical = model_point(*sized_model(design, spec, spec.corners[0]), design, ratio, vin, iload)
    return here["vout"] - typical["vout"]


def settle(args):
    import time

    from . import benchrun
    from . import settle as check

    if args.offset <= 0 or args.tolerance <= 0:
        raise DesignError("--offset and --tolerance take volts above 0")
    corner = benchrun.corner_name(args.limits, args.corner, args.temp)
    conditions = check.row_conditions(args.limits, args.row)
    design = load(args.design)
    benchrun.check_build(".", design)

    # an earlier report must not stand for this run if it ends early
    report_path = Path(args.output) / "report.md"
    report_path.unlink(missing_ok=True)
    began = time.monotonic()
    base = _predicted_shift(design, args.spec, args.limits, corner, conditions)
    print(f"the model's steady state at {corner} lies {1e3 * base:+.1f} mV from the bench parameter file's")
    starts = check.run_starts(args.config, corner, conditions, args.offset, args.work, args.jobs,
                              progress=lambda line: print(line, flush=True), base=base)
    verdicts, passed = check.judge(starts, args.tolerance)
    generator = (f"amapump settle --corner {corner} --row {args.row} --offset {args.offset:g} "
                 f"--tolerance {args.tolerance:g}")
    text = check.report(verdicts, passed, corner, args.row, conditions, args.offset, args.tolerance, generator)
    print(text, end="")
    for path in _write_all(args.output, {"report.md": text.encode()}):
        print(f"wrote {path}")
    print(f"the three starts took {time.monotonic() - began:.0f} s")
    return 0 if passed else 1


def stress(args):
    from . import stress as check
    from .spec import load as load_spec

    design = load(args.design)
    spec = load_spec(args.spec)
    kinds = [word for word in args.only.split(",") if word]
    unknown = sorted(set(kinds) - set(check.KINDS))
    if unknown:
        raise DesignError(f"--only names no run kind {', '.join(unknown)}")
    names = lambda text: [word for word in text.split(",") if word] if text else None
    light_corners, load_corners = names(args.light_corners), names(args.load_corners)
    listed = check.listed_misses(args.pending)
    netlist, outcomes = check.check(design, spec, args.extracted, args.bench, args.work, args.jobs, kinds,
                                    light_corners, progress=lambda line: print(line, flush=True),
                                    printed=not args.gating_only, load_corners=load_corners)
    generator = f"amapump stress {args.design} --spec {args.spec}" + (
        f" --only {args.only}" if set(kinds) != set(check.KINDS) else "") + (
        f" --light-corners {args.light_corners}" if args.light_corners else "") + (
        " --gating-only" if args.gating_only else "") + (
        f" --load-corners {args.load_corners}" if args.load_corners else "")
    text, passed = check.report(design, netlist, outcomes, spec, generator, args.jobs)

    # rows of runs left out by --only, --light-corners, --load-corners or --gating-only name runs not asked for
    made = {outcome.run.name for outcome in outcomes}
    skipped = {run.name for run in check.run_set(design, spec)} - made
    limits = {"oxide": spec.oxide_v, "junction": spec.junction_v}
    judged = check.listed_verdicts(outcomes, listed, netlist, limits, skipped)
    text += "\n## Against the pending list\n\n| Run | Row or run | Verdict |\n|---|---|---|\n" + "\n".join(
        f"| {verdict.run} | {verdict.subject} | {verdict.text} |" for verdict in judged) + "\n"
    for path in _write_all(args.output, {"report.md": text.encode()}):
        print(f"wrote {path}")

    for outcome in outcomes:
        own = [verdict for verdict in judged if verdict.run == outcome.run.name]
        held = sum(1 for verdict in own if verdict.subject != outcome.run.name and not verdict.fails)
        for verdict in own:
            if verdict.fails or verdict.subject == outcome.run.name:
                print(f"{verdict.subject}: {verdict.text}")
        if held:
            print(f"{outcome.run.name}: {held} listed excesses, each within its listed figure")
    unmade = [verdict for verdict in judged if verdict.run not in made]
    for verdict in unmade:
        if verdict.fails:
            print(f"{verdict.subject}: {verdict.text}")
    unchecked = sum(1 for verdict in unmade if not verdict.fails)
    if unchecked:
        print(f"{unchecked} pending rows of runs not made this time were not checked")
    failed = any(verdict.fails for verdict in judged)
    print("stress: FAIL" if failed else "stress: PASS" if passed else "stress: PASS with listed misses")
    return 1 if failed else 0


def drc(args):
    from . import magic_drc
    if args.attempts < 1:
        raise DesignError(f"--attempts {args.attempts}: at least one run is needed")
    return magic_drc.main(args.gds, args.cell, args.work, args.attempts)


def parser():
    top = argparse.ArgumentParser(prog="amapump", description=__doc__)
    top.add_argument("--version", action="version", version=f"amapump {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tile", help="draw every cell of a design, one GDS file each")
    command.add_argument("design")
    command.add_argument("-o", "--output", default="build/gds")
    command.set_defaults(run=tile)

    command = commands.add_parser("netlist", help="write every cell's schematic as SPICE")
    command.add_argument("design")
    command.add_argument("--spec", help="also write the bench parameters predicted from this specification")
    command.add_argument("-o", "--output", default="build/spice")
    command.set_defaults(run=netlist)

    command = commands.add_parser("floorplan", help="print each cell's size from the tiler's floorplan")
    command.add_argument("design")
    command.set_defaults(run=floorplan)

    command = commands.add_parser("characterise", help="measure the device tables in ngspice")
    command.add_argument("--limits", default="signoff/indoor_pump.limits.toml")
    command.add_argument("--config", default="signoff/indoor_pump.toml")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--work", default="build/characterise")
    command.add_argument("-o", "--output", default="data/devices/sky130.json")
    command.set_defaults(run=characterise)

    command = commands.add_parser("size", help="size the pump against its specification")
    command.add_argument("spec")
    command.add_argument("--corners", default="tt,ss,ff", help="process corners, each with its locked res and cap")
    command.add_argument("--temps", default="0,27,60", help="temperatures in C")
    command.add_argument("-o", "--output", default="build/size")
    command.set_defaults(run=size)

    command = commands.add_parser("control-table", help="the control logic's switched loads, from the extracted pump")
    command.add_argument("design")
    command.add_argument("--spec", default="specs/indoor_pump.yaml", help="the specification that names the device table")
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("-o", "--output", default="data/control/indoor_pump.json")
    command.set_defaults(run=control_table)

    command = commands.add_parser("bench-compare", help="load and leak bench figures against the model and a second run")
    command.add_argument("design")
    command.add_argument("--spec", default="specs/indoor_pump.yaml")
    command.add_argument("--load", default="build/signoff/indoor_pump/spec/load", help="the load bench's run folders")
    command.add_argument("--leak", default="build/signoff/indoor_pump/spec/leak", help="the leak bench's run folders")
    command.add_argument("--schematic", default="build/spice")
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--work", default="build/bench-compare")
    command.add_argument("--pending", default="signoff/pending", help="the list whose compare: rows are listed misses")
    command.add_argument("-o", "--output", default="build/bench-compare")
    command.set_defaults(run=bench_compare)

    command = commands.add_parser("bench", help="the load and leak benches at one corner, through signoff sim")
    command.add_argument("--short", action="store_true", help="the short form, which is the one signoff runs")
    command.add_argument("--corner", required=True, help="a process (tt, ss, ff) or a locked corner's name")
    command.add_argument("--temp", type=float, help="with a process, the corner's temperature in C")
    command.add_argument("--design", default="designs/indoor_pump.json")
    command.add_argument("--config", default="signoff/indoor_pump.toml")
    command.add_argument("--limits", default="signoff/indoor_pump.limits.toml")
    command.add_argument("-o", "--output", default="build/bench")
    command.set_defaults(run=bench)

    command = commands.add_parser("mc", help="the mismatch bench's samples, through signoff sim")
    command.add_argument("--runs", type=int, default=40)
    command.add_argument("--seed", type=int, help="another draw of samples than signoff's own")
    command.add_argument("--vin", type=float, default=0.40)
    command.add_argument("--corner", help="a process (tt, ss, ff) or a locked corner's name; the row's own when not given")
    command.add_argument("--spec", default="specs/indoor_pump.yaml", help="whose model gives another corner's steady state")
    command.add_argument("--temp", type=float, help="with a process, the corner's temperature in C")
    command.add_argument("--design", default="designs/indoor_pump.json")
    command.add_argument("--config", default="signoff/indoor_pump.toml")
    command.add_argument("--limits", default="signoff/indoor_pump.limits.toml")
    command.add_argument("-o", "--output", default="build/mc")
    command.set_defaults(run=mc)

    command = commands.add_parser("settle", help="the load bench started above and below the predicted steady state")
    command.add_argument("--corner", default="ss_0", help="a process (tt, ss, ff) or a locked corner's name")
    command.add_argument("--temp", type=float, help="with a process, the corner's temperature in C")
    command.add_argument("--row", default="vout_ratio3", help="the load.vout row whose conditions the runs take")
    command.add_argument("--offset", type=float, default=0.1, help="V above and below the predicted VOUT")
    command.add_argument("--tolerance", type=float, default=3e-3, help="V that either start may end from the predicted one")
    command.add_argument("--spec", default="specs/indoor_pump.yaml", help="whose model gives the corner's steady state")
    command.add_argument("--jobs", type=int, default=3, help="starts run at once, one ngspice thread each")
    command.add_argument("--design", default="designs/indoor_pump.json")
    command.add_argument("--config", default="signoff/indoor_pump.toml")
    command.add_argument("--limits", default="signoff/indoor_pump.limits.toml")
    command.add_argument("--work", default="build/settle", help="a signoff sim folder for each start")
    command.add_argument("-o", "--output", default="build/settle")
    command.set_defaults(run=settle)

    command = commands.add_parser("logic-runs", help="transistor-level runs of the extracted logic strip")
    command.add_argument("design")
    command.add_argument("--spec", default="specs/indoor_pump.yaml")
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--only", default="deadtime,boost,stress,leak,points")
    from .logicruns import RUN_CORNERS
    command.add_argument("--corners", default=",".join(RUN_CORNERS))
    command.add_argument("--rails", default="", help="VOUT of the dead-time runs, all three when empty")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--work", default="build/logic")
    command.add_argument("--check", action="store_true", help="exit non-zero on any miss")
    command.add_argument("-o", "--output", default="build/logic")
    command.set_defaults(run=logic_runs)

    command = commands.add_parser("stress", help="voltage stress on every device of the extracted pump")
    command.add_argument("design")
    command.add_argument("--spec", default="specs/indoor_pump.yaml")
    command.add_argument("--extracted", default="build/extracted/indoor_pump.spice", help="the flat extracted pump")
    command.add_argument("--bench", default="build/spice/indoor_pump_bench.spice", help="the bench parameter file")
    command.add_argument("--only", default="load,light,enable,ratio,leak", help="run kinds, all five when not given")
    command.add_argument("--light-corners", help="locked corners of the light-load runs, all of them when not given")
    command.add_argument("--load-corners", help="locked corners of the load runs, all of them when not given")
    command.add_argument("--gating-only", action="store_true", help="leave out the printed runs, which gate nothing")
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--work", default="build/stress")
    command.add_argument("-o", "--output", default="build/stress")
    command.add_argument("--pending", default="signoff/pending", help="the list whose stress: rows are listed misses")
    command.set_defaults(run=stress)

    command = commands.add_parser("drc", help="Magic's full DRC rules on one cell, flattened, run again after a crash")
    command.add_argument("gds")
    command.add_argument("cell")
    command.add_argument("--attempts", type=int, default=4, help="runs at most, where Magic crashes")
    command.add_argument("--work", help="folder for the flattened cell, the script and each run's log")
    command.set_defaults(run=drc)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = args.run(args)
    except DesignError as error:
        print(f"amapump: error: {error}", file=sys.stderr)
        return 1
    return status or 0
