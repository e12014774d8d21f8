"""Places and routes uttile_block with OpenROAD, judges the run and streams the GDS."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import stream  # noqa: E402
import verdict  # noqa: E402

TOP = "uttile_block"


class Failed(Exception):
    pass


def platform_files(platform):
    return {
        "technology LEF": platform / "lef" / "sg13g2_tech.lef",
        "kit cell LEF": platform / "lef" / "sg13g2_stdcell.lef",
        "kit Liberty": platform / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "track script": platform / "make_tracks.tcl",
        "global routing script": platform / "fastroute.tcl",
        "kit cell GDS": platform / "gds" / "sg13g2_stdcell.gds",
        "KLayout technology": platform / "sg13g2.lyt",
        "GDS layer map": platform / "sg13g2.map",
    }


def check_inputs(platform, netlist, lefs, gds_files):
    """Stops on the first input that is missing, before OpenROAD runs."""
    if not shutil.which("openroad"):
        raise Failed("openroad is not on the PATH")
    if not lefs:
        raise Failed("no LEF of the row cells is given")
    named = [("netlist", netlist)] + [("LEF", lef) for lef in lefs] + [("GDS", gds) for gds in gds_files or []]
    for kind, path in named + list(platform_files(platform).items()):
        if not Path(path).is_file():
            raise Failed(f"the {kind} {path} is missing")


def run_openroad(environment, log_path):
    """Runs block.tcl with its output in the log, and stops OpenROAD at its first error.

    OpenROAD goes on after a DRT-0073 to search the other instances, which takes
    seconds each, and fails in the end all the same.
    """
    command = ["openroad", "-exit", "-no_init", str(HERE / "block.tcl")]
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if verdict.ERROR.match(line):
                process.terminate()
                break
        process.stdout.close()
        return process.wait()


def run(args):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform = flow_home / "platforms" / "ihp-sg13g2"
    out = Path(args.out).resolve()
    lefs = [Path(lef).resolve() for lef in args.lef]
    check_inputs(platform, args.netlist, args.lef, args.gds)

    out.mkdir(parents=True, exist_ok=True)
    log = out / "block.log"
    report = out / "5_route_drc.rpt"
    results = [report, out / "6_final.odb", out / "6_final.def", out / "6_final.gds"]
    for stale in results:
        stale.unlink(missing_ok=True)

    environment = dict(os.environ)
    environment.update({
        "PLATFORM_DIR": str(platform),
        "BLOCK_OUT": str(out),
        "BLOCK_LEFS": " ".join(str(lef) for lef in lefs),
        "BLOCK_NETLIST": str(Path(args.netlist).resolve()),
        "BLOCK_TOP": TOP,
        "BLOCK_THREADS": str(args.threads),
        "BLOCK_SEED": str(args.seed),
        "MIN_ROUTING_LAYER": "Metal2",
        "MAX_ROUTING_LAYER": "Metal5",
    })
    status = run_openroad(environment, log)

    text = log.read_text(errors="replace")
    found = verdict.reasons(text, report, status)
    if found:
        more = f", and {len(found) - 1} more" if len(found) > 1 else ""
        raise Failed(f"{found[0].rstrip('.')}{more}. Log: {Path(args.out) / log.name}")

    instances = next((line.split()[-1] for line in text.splitlines() if line.startswith("block: instances ")), "?")
    if args.gds is None:
        return f"{instances} instances routed with no violation, no GDS asked for"
    errors = stream.merge(platform, TOP, out / "6_final.def", lefs,
                          [platform_files(platform)["kit cell GDS"]] + [Path(gds) for gds in args.gds],
                          out / "6_final.gds")
    if errors:
        raise Failed(f"{errors[0]}, so {out / '6_final.gds'} is not written")
    return f"{instances} instances routed with no violation, {out / '6_final.gds'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lef", nargs="*", default=[], help="LEF of the row cells")
    parser.add_argument("--gds", nargs="*", help="GDS of the row cells; without it no GDS is written")
    parser.add_argument("--netlist", default=str(HERE / "uttile_block.v"))
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        print(f"block passed: {run(args)}")
    except Failed as error:
        print(f"block failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
