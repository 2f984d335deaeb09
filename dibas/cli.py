"""The dibas command: sizing files into views, device tables, figures and inductors."""

import argparse
import sys

from dibas.sizing import load_sizes, tcl_dict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dibas", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="cmd", required=True)

    # sizing files
    apply_cmd = commands.add_parser(
        "apply", help="write a sizing file's sizes into its xschem schematic")
    apply_cmd.add_argument("sizing")
    apply_cmd.add_argument("--schematic", help="the schematic to read (default xschem/CELL.sch)")
    apply_cmd.add_argument("--out", help="write here instead of rewriting the schematic in place")
    tcl_cmd = commands.add_parser(
        "tcl", help="print the sizes as a Tcl dict for the Magic device script")
    tcl_cmd.add_argument("sizing")
    params_cmd = commands.add_parser(
        "params", help="write the sizes and bench bias as .param lines")
    params_cmd.add_argument("sizing")
    params_cmd.add_argument("--cell", help="the prefix of every name (default: the file's name)")
    params_cmd.add_argument("--out", help="the file to write (default: standard output)")

    # device tables
    characterise_cmd = commands.add_parser(
        "characterise", help="write the device tables under tables/")
    characterise_cmd.add_argument(
        "--conditions", nargs="+", default=["all"],
        help="all, a process (tt, ss, ff), a condition (tt_27_1v20) or a corner")
    characterise_cmd.add_argument("--jobs", type=int, default=1, help="conditions run at once")
    characterise_cmd.add_argument(
        "--devices", nargs="+", default=["all"],
        help="all, or some of hbt, nmos, pmos, nmos_switch, passives")
    characterise_cmd.add_argument("--out", default="tables", help="the tables' folder")
    characterise_cmd.add_argument("--work", default="build/characterise",
                                  help="the run folders' parent")
    characterise_cmd.add_argument("--kit", default="ihp-sg13g2",
                                  help="the kit's folder under $PDK_ROOT")
    figures_cmd = commands.add_parser(
        "figures", help="draw the characterisation figures from the tables")
    figures_cmd.add_argument("--tables", default="tables", help="the tables' folder")
    figures_cmd.add_argument("--out", default="doc/figures", help="the PNGs' folder")
    figures_cmd.add_argument("--note", help="the run named at each figure's foot (default: the "
                             "tables' command, from hbt/tt_27_1v20.csv)")
    findings_cmd = commands.add_parser(
        "findings", help="the cascode's VGS and the input pair's fT, per condition")
    findings_cmd.add_argument("--tables", default="tables")

    # stages
    size_cmd = commands.add_parser(
        "size", help="size a stage from the device tables and the coil model; write its "
        "sizing file")
    size_cmd.add_argument("--stage", required=True, choices=["input"])
    size_cmd.add_argument("--out", help="default sizing/input_stage.toml")
    size_cmd.add_argument("--tables", default="tables", help="the tables' folder")
    size_cmd.add_argument("--kit", default="ihp-sg13g2", help="the kit the tables are of")
    predict_cmd = commands.add_parser(
        "predict", help="a stage's gain, NF, S11 and bias at one condition, from the tables "
        "and the coil model alone")
    predict_cmd.add_argument("--stage", required=True, choices=["input"])
    predict_cmd.add_argument("--corner", required=True,
                             help="a sign-off corner (slow_hot) or a condition (ss_125_1v08)")
    predict_cmd.add_argument("--sizing", default="sizing/input_stage.toml")
    predict_cmd.add_argument("--params", help="read the sizes from the cell's params file "
                             "(cells/input_stage_params.spice) instead of the sizing file")
    predict_cmd.add_argument("--tables", default="tables", help="the tables' folder")
    predict_cmd.add_argument("--kit", default="ihp-sg13g2", help="the kit the tables are of")
    predict_cmd.add_argument("--typical-ideal", action="store_true",
                             help="the old scripts' way: tt tables at the corner's temperature "
                             "and supply, ideal coils of Q 25, PTAT bias")
    crossings_cmd = commands.add_parser(
        "crossings", help="a cell's shortest benches at the process, temperature and supply "
        "crossings that the five corners do not hold; write doc/crossings.md")
    crossings_cmd.add_argument("--config", default="signoff/frontend_diff.toml")
    crossings_cmd.add_argument("--cell", default="input_stage")
    crossings_cmd.add_argument("--benches", nargs="+", default=["input_op", "input_sp"])
    crossings_cmd.add_argument("--crossings", nargs="+", help="default: every crossing")
    crossings_cmd.add_argument("--out", default="doc/crossings.md")
    crossings_cmd.add_argument("--work", default="build/crossings", help="the runs' folders")
    crossings_cmd.add_argument("--kit", default="ihp-sg13g2")

    # inductors
    check_cmd = commands.add_parser(
        "check-spirals",
        help="each drawn spiral against its netlist's inductor2 or inductor3 instance, "
        "with its shield and leads")
    check_cmd.add_argument("gds")
    check_cmd.add_argument("netlist")
    inductors_cmd = commands.add_parser(
        "inductors", help="choose the front-end's spirals; write the inductor2 model, "
        "sizing/inductors.toml and the table in doc/inductors.md")
    inductors_cmd.add_argument("--models", default="models/inductors.spice")
    inductors_cmd.add_argument("--sizing", default="sizing/inductors.toml")
    inductors_cmd.add_argument("--doc", default="doc/inductors.md")
    coil_table_cmd = commands.add_parser(
        "coil-table", help="solve the fixed set of drawn spirals that the coil model is fitted "
        "to; write tables/coils/solve.csv")
    coil_table_cmd.add_argument("--out", help="default tables/coils/solve.csv, or "
                                "tables/coils/solve_tapped.csv with --tapped")
    coil_table_cmd.add_argument("--jobs", type=int, default=1, help="spirals solved at once")
    coil_table_cmd.add_argument("--tapped", action="store_true",
                                help="the centre-tapped coils (tables/coils/solve_tapped.csv)")
    coil_fit_cmd = commands.add_parser(
        "coil-fit", help="fit the coil model's series branch to tables/coils/solve.csv; write "
        "tables/coils/fit.csv")
    coil_fit_cmd.add_argument("--out", help="default tables/coils/fit.csv, or "
                              "tables/coils/fit_tapped.csv with --tapped")
    coil_fit_cmd.add_argument("--tapped", action="store_true", help="the centre-tapped coils")
    coil_fit_cmd.add_argument("--caps", action="store_true",
                              help="the coils' own capacitances, fitted to the field solve "
                              "(tables/coils/fit_caps.csv)")

    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if args.cmd == "check-spirals":
        from dibas.coils.check import main as check_spirals
        return check_spirals(args.gds, args.netlist)
    if args.cmd == "apply":
        from dibas.apply import apply
        print(f"dibas apply: {apply(args.sizing, args.schematic, args.out)}")
    elif args.cmd == "tcl":
        print(f"set sizes [{tcl_dict(load_sizes(args.sizing))}]")
    elif args.cmd == "params":
        from pathlib import Path
        from dibas.sizing import cell_of, params_text
        cell = args.cell or cell_of(args.sizing)
        command = f"dibas params {args.sizing} --cell {cell}"
        text = params_text(load_sizes(args.sizing), cell, command)
        if args.out:
            Path(args.out).write_text(text)
        else:
            sys.stdout.write(text)
    elif args.cmd == "characterise":
        from dibas import characterise
        from dibas.spice import SpiceError
        command = f"dibas characterise --conditions {' '.join(args.conditions)}"
        if args.devices != ["all"]:
            command += f" --devices {' '.join(args.devices)}"
        try:
            characterise.run(args.conditions, args.out, args.work, args.kit, args.jobs, command,
                             devices=args.devices)
        except SpiceError as error:
            print(f"dibas characterise: {error}", file=sys.stderr)
            return 1
    elif args.cmd == "figures":
        from dibas import figures
        note = args.note or figures.default_note(args.tables)
        for path in figures.draw(args.tables, args.out, note):
            print(f"dibas figures: {path}")
    elif args.cmd == "size":
        from dibas import kit
        from dibas.stage import size
        kit.kit_root(args.kit)
        size.main(args.out or "sizing/input_stage.toml", args.tables,
                  f"dibas size --stage {args.stage}")
    elif args.cmd == "predict":
        from dibas import kit
        from dibas.stage import input as stage
        kit.kit_root(args.kit)
        from dibas.stage import parts
        cond = parts.condition(args.corner)
        sizes = (stage.Sizes.from_params(args.params) if args.params
                 else stage.Sizes.load_file(args.sizing))
        if args.typical_ideal:
            figures, _ = stage.predict(sizes, stage.typical_condition(cond), args.tables,
                                       ideal_coils=True, bias_law=stage.ptat_law)
        else:
            figures, _ = stage.predict(sizes, cond, args.tables)
        for name, value in figures.items():
            print(f"{name} = {float(value):.6g}")
    elif args.cmd == "crossings":
        from dibas import crossings
        command = " ".join(["dibas"] + (sys.argv[1:] if argv is None else list(argv)))
        return crossings.main(args.config, args.benches, args.cell,
                              args.crossings or list(crossings.BY_NAME), args.out, args.work,
                              args.kit, command)
    elif args.cmd == "inductors":
        from dibas.coils.command import run
        run(args.models, args.sizing, args.doc)
    elif args.cmd == "coil-table":
        if args.tapped:
            from dibas.coils import tapped
            out = tapped.run(args.out or tapped.TABLE, args.jobs)
        else:
            from dibas.coils import solves
            out = solves.run(args.out or solves.TABLE, args.jobs)
        print(f"dibas coil-table: wrote {out}")
    elif args.cmd == "coil-fit":
        if args.caps:
            from dibas.coils import caps
            out = caps.write(args.out or caps.COEFFICIENTS)
        elif args.tapped:
            from dibas.coils import tapped
            out = tapped.write(args.out or tapped.COEFFICIENTS)
        else:
            from dibas.coils import fit
            out = fit.write(args.out or fit.COEFFICIENTS)
        print(f"dibas coil-fit: wrote {out}")
    elif args.cmd == "findings":
        from dibas.findings import report
        print("\n".join(report(args.tables)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
