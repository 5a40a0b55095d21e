import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/sequencer.sv"
NETLIST = "build/sequencer.v"
BENCH = ["benches/logic/sequencer_tb.sv", "benches/logic/analog_side.sv"]
RESET = ["benches/logic/reset_tb.sv"]
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TIMEOUT_S = 300
ECHOED = 5


class LogicError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's Verilog cell models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise LogicError(f"missing kit cell models: {model}")
    return [str(model) for model in models]


def simulations():
    if not Path(NETLIST).is_file():
        raise LogicError(f"missing {NETLIST}: run make build first")
    gate = [NETLIST] + kit_models()
    return [
        ("bench_rtl", "sequencer_tb", "failures", BENCH + [RTL], []),
        ("bench_gate", "sequencer_tb", "failures", BENCH + gate, ["GATE"]),
        ("reset_rtl", "reset_tb", "reset_failures", RESET + [RTL], []),
        ("reset_gate", "reset_tb", "reset_failures", RESET + gate, ["GATE"]),
    ]


def parse_count(output, figure):
    # exactly one whole count, agreeing with the FAIL lines; a missing or garbled one is an error
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
    if not values:
        raise LogicError(f"no '{figure} = N' line in the simulator's output")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{figure} = N' lines in the simulator's output, against one")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"garbled count '{figure} = {values[0]}'")
    count = int(values[0])
    fail_lines = sum(1 for line in output.splitlines() if line.startswith("FAIL"))
    if fail_lines != count:
        raise LogicError(f"'{figure} = {count}' but {fail_lines} FAIL lines in the output")
    return count


def run_one(name, top, figure, sources, defines, out):
    image = out / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    compile_command += [f"-D{define}" for define in defines] + sources
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{name}: iverilog did not run: {error}") from error
    (out / f"{name}.compile.log").write_text(" ".join(compile_command) + "\n" + compiled.stdout +
                                             compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in compiled.stderr.splitlines() if "error" in line.lower()]
        raise LogicError(f"{name}: iverilog failed (exit {compiled.returncode}): " +
                         "; ".join(errors[:5]))
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{name}: vvp did not finish: {error}") from error
    (out / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{name}: vvp failed (exit {ran.returncode}), see {out / name}.log")
    try:
        count = parse_count(ran.stdout, figure)
    except LogicError as error:
        raise LogicError(f"{name}: {error}, see {out / name}.log") from error
    fail_lines = [line for line in ran.stdout.splitlines() if line.startswith("FAIL")]
    return count, fail_lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench and reset test of the sequencer")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/logic",
                        help="folder for the compiled images and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--check", action="store_true", help="exit 1 unless both counts are zero")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    totals = {"failures": 0, "reset_failures": 0}
    try:
        for name, top, figure, sources, defines in simulations():
            count, fail_lines = run_one(name, top, figure, sources, defines, out)
            totals[figure] += count
            print(f"{name}: {count} failed checks")
            for line in fail_lines[:ECHOED]:
                # no '=' in the echoed messages, so that signoff reads no figure from them
                print(f"  {name}: {line.replace('=', ':')}")
            if len(fail_lines) > ECHOED:
                print(f"  {name}: {len(fail_lines) - ECHOED} more in {out / name}.log")
    except LogicError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 2

    for figure, count in totals.items():
        print(f"{figure} = {count}")
    if arguments.check and any(totals.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
