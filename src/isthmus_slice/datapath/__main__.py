import argparse
import sys
from pathlib import Path

from .. import equivalence
from . import netlist, slice as slice_module, testbench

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
        else:
            vectors = testbench.run(arguments.rtl, arguments.bench, arguments.work)
            print(f"compare_parity_tb: {vectors} vectors, no mismatch")
    except (slice_module.SliceError, equivalence.ProofError, testbench.TestbenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
