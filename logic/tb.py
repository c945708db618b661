"""Build and run the counters' cocotb bench (logic/bench.py) on Icarus; prints failures = K."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "dobet_counters.sv"]
TOP = "dobet_counters"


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


def run(folder, ns):
    """Run the bench in folder on the N given as text ('0-511'); returns its counts.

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
    try:
        runner = get_runner("icarus")
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="logic.bench", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), log_file=folder / "sim.log", seed=1,
                    extra_env={"PYTHONPATH": python_path, "PYTHONDONTWRITEBYTECODE": "1",
                               "DOBET_TB_N": ns, "DOBET_TB_RESULT": str(counts)})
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
    return data


def main(argv=None):
    """Exits non-zero, printing no figure, if the build or the simulation fails, the bench stops
    before its end, or no check ran."""
    parser = argparse.ArgumentParser(description="Build and run the counters' cocotb bench (logic/bench.py) "
                                                 "on Icarus; prints failures = K.")
    parser.add_argument("--n", default="0-511", help="N of the sweep, e.g. 0-511 or 64,71,100-110 (default 0-511)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb")
    try:
        parse_n(args.n)
        data = run(folder, args.n)
    except (BenchError, ValueError, ImportError) as error:
        print(f"logic_tb: error: {error}", file=sys.stderr)
        return 1
    for name, part in data["parts"].items():
        print(f"logic_tb: {name}: {part['checks']} checks, {part['failures']} failures", file=sys.stderr)
    print(f"logic_tb: {data['cycles']} fp cycles, {data['periods_measured']} whole periods measured", file=sys.stderr)
    print(f"checks = {data['checks']}")
    print(f"failures = {data['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
