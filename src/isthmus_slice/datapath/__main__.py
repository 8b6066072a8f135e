import argparse
import sys
import time
from pathlib import Path

from .. import equivalence, template as template_module
from . import netlist, readback, slice as slice_module, testbench, tiler

RTL_TOP = "compare_parity"


def write_netlist(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{slice_module.TOP}.v"
    path.write_text(netlist.write(slice_module.rows()))
    return path


def prove(netlist_path, rtl, work):
    return equivalence.prove([netlist_path], slice_module.TOP, [rtl], RTL_TOP, work,
                             {"WIDTH": slice_module.WIDTH})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.datapath")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write the structural netlist from the bit-slice description")
    write.add_argument("--out", required=True)
    check = commands.add_parser("prove", help="prove the structural netlist equal to the RTL")
    check.add_argument("--netlist", required=True)
    check.add_argument("--rtl", default=str(testbench.RTL))
    check.add_argument("--work", required=True)
    tile = commands.add_parser("tile", help="lay out and route the bit rows as a macro")
    tile.add_argument("--gds", required=True, help="folder of CELL.gds files")
    tile.add_argument("--lef", required=True, help="folder of CELL.lef files")
    tile.add_argument("--out", required=True)
    tile.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    back = commands.add_parser("readback", help="read the tiler's DEF into OpenROAD and check what it holds")
    back.add_argument("--def", dest="def_path", required=True)
    back.add_argument("--gds", required=True, help="folder of CELL.gds files")
    back.add_argument("--lef", required=True, help="folder of CELL.lef files and the site's LEF")
    back.add_argument("--work", required=True)
    back.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    bench = commands.add_parser("testbench", help="run the RTL's testbench over every input pair")
    bench.add_argument("--rtl", default=str(testbench.RTL))
    bench.add_argument("--bench", default=str(testbench.BENCH))
    bench.add_argument("--work", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            print(write_netlist(arguments.out))
        elif arguments.command == "prove":
            proof = prove(arguments.netlist, arguments.rtl, arguments.work)
            if not proof.equal:
                print(f"error: {arguments.netlist} differs from {arguments.rtl}:\n{proof.counterexample()}",
                      file=sys.stderr)
                return 1
            print(f"{slice_module.TOP} equals {RTL_TOP} at WIDTH = {slice_module.WIDTH} on every output")
        elif arguments.command == "tile":
            start = time.monotonic()
            built = tiler.build(template_module.load(arguments.template), arguments.gds, arguments.lef, arguments.out)
            for path in built["views"].values():
                print(path)
            print(f"{slice_module.TOP}: {built['width_um']:.2f} by {built['height_um']:.2f} um "
                  f"({built['width_um'] * built['height_um']:.1f} um2), {built['instances']} instances of which "
                  f"{built['logic']} are logic, {built['transistors']} transistors, {built['nets']} nets routed in "
                  f"{built['passes']} passes, {time.monotonic() - start:.1f} s")
        elif arguments.command == "readback":
            template = template_module.load(arguments.template)
            placed = tiler.Tiler(template, slice_module.rows(), arguments.gds, arguments.lef)
            lefs = [Path(arguments.lef) / f"{template.site.name}.lef"]
            lefs += [Path(arguments.lef) / f"{name}.lef" for name in sorted(placed.cells)]
            read = readback.run(arguments.def_path, lefs, arguments.work)
            problems = readback.problems(read, len(placed.placed), tiler.signal_nets(placed.rows), tiler.SUPPLIES)
            if problems:
                print(f"error: {arguments.def_path} as OpenROAD reads it:\n  " + "\n  ".join(problems), file=sys.stderr)
                return 1
            print(f"{arguments.def_path}: OpenROAD reads {read.instances} instances, and every one of "
                  f"{len(read.nets)} nets is routed")
        else:
            vectors = testbench.run(arguments.rtl, arguments.bench, arguments.work)
            print(f"compare_parity_tb: {vectors} vectors, no mismatch")
    except (slice_module.SliceError, equivalence.ProofError, testbench.TestbenchError, tiler.TilerError,
            template_module.TemplateError, readback.ReadbackError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
