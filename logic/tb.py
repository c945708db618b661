"""Build and run the logic's cocotb bench (logic/bench.py) on Icarus; prints failures = K."""

import argparse
import json
import os
import sys
from pathlib import Path

from logic.kit import ROOT, SOURCES, TOP, KitError, library_args

# the bench's parts after its start, in the order they run: integer mode first, then fractional
PARTS = ("sweep", "change", "reset", "exact", "sequence", "frac_change", "range")
INTEGER_PARTS = ("start", "sweep", "change", "reset")


def parse_n(text):
    """'64-511' or '0,64,71-73' -> list of N."""
    values = []
    for part in text.split(","):
        low, _, high = part.strip().partition("-")
        low, high = int(low), int(high or low)
        if high < low:
            raise ValueError(f"empty range {part!r}")
        values.extend(range(low, high + 1))
    if not values:
        raise ValueError("no N to run")
    return values


class BenchError(Exception):
    """The bench did not run to its end."""


def parse_parts(text):
    """'sweep,exact' -> the parts in the bench's own order; an unknown name is a ValueError."""
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in PARTS]
    if unknown or not names:
        raise ValueError(f"unknown parts {unknown}; the parts are {', '.join(PARTS)}")
    return [name for name in PARTS if name in names]


def run(folder, ns, parts=PARTS):
    """Run the bench in folder on the N given as text ('0-511') and the parts named; returns its counts.

    folder holds the compiled design, the simulator's log (sim.log), cocotb's results.xml and the
    bench's counts (counts.json)."""
    # cocotb's runner acts differently under pytest; this is a plain run whoever starts it
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    counts = folder / "counts.json"
    results = folder / "results.xml"
    for stale in (counts, results):
        stale.unlink(missing_ok=True)
    python_path = os.pathsep.join([str(ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p])
    libraries = library_args()
    try:
        runner = get_runner("icarus")
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                     build_args=libraries, log_file=folder / "build.log")
        runner.test(test_module="logic.bench", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), log_file=folder / "sim.log", seed=1,
                    extra_env={"PYTHONPATH": python_path, "PYTHONDONTWRITEBYTECODE": "1",
                               "DOBET_TB_N": ns, "DOBET_TB_PARTS": ",".join(parts),
                               "DOBET_TB_RESULT": str(counts)})
    except SystemExit as stop:
        raise BenchError(f"the simulator could not run or failed ({stop.code}); see {folder / 'sim.log'}") from None
    except Exception as error:
        raise BenchError(f"the build or simulation failed: {error}; see {folder}") from None
    if not counts.exists():
        raise BenchError(f"the bench stopped before its end; see {folder / 'sim.log'}")
    tests, _ = get_results(results)
    data = json.loads(counts.read_text())
    if tests < 1 or not data.get("complete") or data.get("checks", 0) < 1:
        raise BenchError(f"no check ran; see {folder / 'sim.log'}")
    missing = [name for name in ("start", *parts, "gates", "frac_err") if data["parts"].get(name, {}).get("checks", 0) < 1]
    if missing:
        raise BenchError(f"parts {', '.join(missing)} made no check; see {folder / 'sim.log'}")
    return data


def main(argv=None):
    """Exits non-zero, printing no figure, if the build or the simulation fails, the bench stops
    before its end, or no check ran."""
    parser = argparse.ArgumentParser(description="Build and run the logic's cocotb bench (logic/bench.py) "
                                                 "on Icarus; prints failures = K.")
    parser.add_argument("--n", default="0-511", help="N of the sweep, e.g. 0-511 or 64,71,100-110 (default 0-511)")
    parser.add_argument("--parts", default=",".join(PARTS), help=f"parts to run (default all: {','.join(PARTS)})")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb")
    try:
        parse_n(args.n)
        parts = parse_parts(args.parts)
        print(f"logic_tb: building {TOP} and running {', '.join(parts)} in {folder}", file=sys.stderr)
        data = run(folder, args.n, parts)
    except (BenchError, KitError, ValueError, ImportError) as error:
        print(f"logic_tb: error: {error}", file=sys.stderr)
        return 1
    for name, part in data["parts"].items():
        print(f"logic_tb: {name}: {part['checks']} checks, {part['failures']} failures", file=sys.stderr)
    integer = [data["parts"][name] for name in INTEGER_PARTS if name in data["parts"]]
    print(f"logic_tb: integer mode ({', '.join(name for name in INTEGER_PARTS if name in data['parts'])}): "
          f"{sum(p['checks'] for p in integer)} checks, {sum(p['failures'] for p in integer)} failures", file=sys.stderr)
    for what, effects in data.get("effects", {}).items():
        print(f"logic_tb: {what}: first differs at reload {', '.join(map(str, effects))} "
              f"(change in the first, a middle, the last fp cycle)", file=sys.stderr)
    if "sequence_sum" in data:
        print(f"logic_tb: sequence: sum of the lengths {data['sequence_sum'][0]}, ideal {data['sequence_sum'][1]:.2f}",
              file=sys.stderr)
    print(f"logic_tb: {data['cycles']} fp cycles, {data['periods_measured']} whole periods measured, "
          f"gate openings {data['openings']}", file=sys.stderr)
    print(f"checks = {data['checks']}")
    print(f"failures = {data['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
