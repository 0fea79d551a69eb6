import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "logic_reset_tb.sv"
TOP = "logic_reset_tb"
CYCLES = 20000
SEED = 7
COUNT_LINE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def unknown_outputs(text):
    counts = COUNT_LINE.findall(text)
    if len(counts) != 1:
        raise BenchError(f"the simulation printed {len(counts)} unknown_outputs lines instead of one")
    return int(counts[0])


def design_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("rtl/ holds no .sv file")
    return sources


def simulate(sources, folder, cycles=CYCLES, seed=SEED):
    program = folder / "logic_reset.vvp"
    compile_command = [
        "iverilog", "-g2012", "-s", TOP,
        "-P", f"{TOP}.Cycles={cycles}", "-P", f"{TOP}.Seed={seed}",
        "-o", str(program), str(TESTBENCH), *map(str, sources),
    ]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed with code {compiled.returncode}:\n{compiled.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with code {run.returncode}:\n{run.stderr.strip()}")
    return unknown_outputs(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset test of bocquad_logic in Icarus")
    parser.add_argument("sources", nargs="*", type=pathlib.Path, help="design files (default rtl/*.sv)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    try:
        if arguments.cycles < 1:
            raise BenchError("the run needs at least one cycle")
        sources = [path.resolve() for path in arguments.sources] or design_sources()
        missing = [str(path) for path in sources if not path.is_file()]
        if missing:
            raise BenchError(f"no such design file: {', '.join(missing)}")

        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            folder = pathlib.Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            count = simulate(sources, folder, arguments.cycles, arguments.seed)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_reset_") as temporary:
                count = simulate(sources, pathlib.Path(temporary), arguments.cycles, arguments.seed)
    except (BenchError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
