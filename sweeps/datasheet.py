"""The datasheet's curves: recorded transistor runs and their plots."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "datasheet"
# tt, and ss_hot: where the small-signal gain from the input to the clock at 2.7 GHz is lowest
# (the jitter bench's gain_fin)
SENSITIVITY_CORNERS = ("tt", "ss_hot")
# tt, and ff_cold: the corner that draws the most current
CURRENT_CORNERS = ("tt", "ff_cold")
SENSITIVITY_FIN = "5e8,1e9,1.6e9,2.2e9,2.7e9,3e9"
SENSITIVITY_VPP = "0.1,0.15,0.2,0.25,0.3,0.4"
CURRENT_FIN = "5e8,1e9,1.6e9,2.2e9,2.7e9"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


class DatasheetError(Exception):
    """A run gave no values, or a values file can't be read."""


def runs(cores):
    """The presc bench on the extracted core over input frequency and amplitude, mc = 0 and 1, and
    the top bench at N = 100 over input frequency; what signoff sim prints goes to
    build/datasheet/NAME.log."""
    jobs = []
    for corner in SENSITIVITY_CORNERS:
        jobs.append((f"sensitivity_{corner}", ["presc", "--corner", corner, "--at", f"fin={SENSITIVITY_FIN}",
                                                 "--at", f"vin_pp={SENSITIVITY_VPP}", "--at", "mc=0,1"]))
    for corner in CURRENT_CORNERS:
        # integer mode: the fractional row's points are pinned away
        jobs.append((f"current_{corner}", ["top", "--corner", corner, "--at", "n=100", "--at", f"fin={CURRENT_FIN}",
                                             "--at", "vin_pp=0.4", "--at", "frac_en=0", "--at", "frac=0",
                                             "--at", "order=0"]))
    for name, args in jobs:
        command = ["signoff", "sim", "signoff/dobet.toml", *args, "--samples", "0", "-j", str(cores),
                   "--out", str(OUT / name)]
        print("datasheet: " + " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
        read_printed(OUT / f"{name}.log")


def read_values(path):
    """{(corner, {parameter: value}) as a tuple key: {row: value}} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    points = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values.csv (row, where, value)")
        for line in reader:
            words = line["where"].split()
            if not words:
                raise DatasheetError(f"{path}: a row with no corner")
            if "sample" in words:
                continue   # mismatch samples: the curves use the corner runs
            try:
                parameters = tuple(sorted((k, float(v)) for k, v in (w.split("=", 1) for w in words[1:])))
                value = float(line["value"]) if line["value"] not in ("", "nan") else None
            except ValueError as error:
                raise DatasheetError(f"{path}: unreadable line {line}") from error
            points.setdefault((words[0], parameters), {})[line["row"]] = value
    return points


POINT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) (?P<params>[^:]*): (?P<rest>.*)$")


def read_printed(path):
    """{(corner, parameters): {figure: value}} from signoff sim's printed lines; {} for a run that gave none.

    signoff's values.csv holds only the points of rows, so the curves are read from the figures
    that signoff sim printed for each point."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    points = {}
    for line in path.read_text(errors="replace").splitlines():
        match = POINT.match(line)
        if not match or match["bench"] in ("row",):
            continue
        try:
            parameters = tuple(sorted((k, float(v)) for k, v in (w.split("=", 1) for w in match["params"].split())))
        except ValueError:
            continue
        figures = {}
        if "=" in match["rest"].split(",")[0] and not match["rest"].startswith("the "):
            for pair in match["rest"].split(", "):
                name, _, value = pair.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError as error:
                    raise DatasheetError(f"{path}: unreadable figure {pair!r}") from error
        points[(match["corner"], parameters)] = figures
    if not points:
        raise DatasheetError(f"{path}: no printed point")
    return points


def least_amplitude(points):
    """{fin: least vin_pp at which both moduli divide with no error there and at every larger amplitude}
    (None where no amplitude of the grid does)."""
    table = {}
    for (corner, parameters), rows in points.items():
        p = dict(parameters)
        if {"fin", "vin_pp", "mc"} <= set(p):
            # a point whose run gave no figure (no division, or a source too small for the edge
            # counter to judge: 100 mVpp) counts as failing
            value = rows.get("err_cycles")
            table.setdefault(p["fin"], {}).setdefault(p["vin_pp"], []).append(value == 0)
    out = {}
    for fin, amplitudes in sorted(table.items()):
        good = None
        for vpp in sorted(amplitudes, reverse=True):
            if len(amplitudes[vpp]) == 2 and all(amplitudes[vpp]):
                good = vpp
            else:
                break
        out[fin] = good
    return out


def current(points):
    """{fin: idd in mA} of the top bench's points"""
    out = {}
    for (corner, parameters), rows in points.items():
        p = dict(parameters)
        if "fin" in p and rows.get("idd_ma") is not None:
            out[p["fin"]] = rows["idd_ma"]
    return dict(sorted(out.items()))


def by_corner(points, row):
    """{corner: value} of a row run once a corner."""
    return {corner: rows[row] for (corner, _), rows in points.items() if rows.get(row) is not None}


def plots(values):
    """The least amplitude that divides by 8 and 9 against frequency (the sensitivity curve), the
    analog current against frequency, and fmax and fmin by corner from values, the whole sign-off
    run's spec/values.csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    size = dict(figsize=(5.0, 3.2), dpi=100)
    fig, ax = plt.subplots(**size)
    for corner in SENSITIVITY_CORNERS:
        curve = least_amplitude(read_printed(OUT / f"sensitivity_{corner}.log"))
        xs = [f / 1e9 for f, v in curve.items() if v is not None]
        ys = [v * 1e3 for v in curve.values() if v is not None]
        ax.plot(xs, ys, "o-", label=f"{corner} (extracted core)")
        failing = [f / 1e9 for f, v in curve.items() if v is None]
        if failing:
            ax.plot(failing, [450] * len(failing), "x", label=f"{corner}: none of 150 to 400 mVpp")
    ax.axhline(300, color="grey", linestyle="--", label="limit: 300 mVpp")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("least input (mVpp), /8 and /9")
    ax.set_ylim(0, 480)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "sensitivity.png")

    fig, ax = plt.subplots(**size)
    for corner in CURRENT_CORNERS:
        curve = current(read_printed(OUT / f"current_{corner}.log"))
        if not curve:
            raise DatasheetError(f"current_{corner}: no supply_current values")
        ax.plot([f / 1e9 for f in curve], list(curve.values()), "o-", label=f"{corner}, N = 100 (extracted core)")
    ax.axhline(3.0, color="grey", linestyle="--", label="limit: 3 mA")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("analog supply current (mA)")
    ax.set_ylim(0, 3.3)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "current.png")

    points = read_values(values)
    model, tran = by_corner(points, "fmax_model"), by_corner(points, "fmax_transistors")
    fmin_model, fmin_tran = by_corner(points, "fmin_model"), by_corner(points, "fmin")
    if set(model) != set(CORNERS) or set(tran) != set(CORNERS):
        raise DatasheetError(f"{values}: fmax rows missing at some corner ({sorted(model)}, {sorted(tran)})")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.4), dpi=100, sharex=True)
    xs = range(len(CORNERS))
    top.plot(xs, [model[c] for c in CORNERS], "o", label="model")
    top.plot(xs, [tran[c] for c in CORNERS], "s", mfc="none", label="transistors (extracted core)")
    top.axhline(2.7, color="grey", linestyle="--", label="top input frequency 2.7 GHz")
    top.set_ylabel("fmax (GHz)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(xs, [fmin_model.get(c, float("nan")) for c in CORNERS], "o", label="model (hold, high-pass)")
    bottom.plot([CORNERS.index(c) for c in fmin_tran], list(fmin_tran.values()), "s", mfc="none",
                label="transistors (extracted core)")
    bottom.axhline(300, color="grey", linestyle="--", label="limit: 300 MHz")
    bottom.set_ylabel("fmin (MHz)")
    bottom.set_xticks(list(xs), CORNERS)
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "limits.png")
    print("datasheet: wrote doc/sensitivity.png, doc/current.png, doc/limits.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves: recorded transistor runs "
                                                 "and their plots.")
    parser.add_argument("what", choices=["runs", "plots"],
                        help="runs (make datasheet-runs): transistor sweeps into build/datasheet/; "
                             "plots (make plots): doc/sensitivity.png, doc/current.png, doc/limits.png")
    parser.add_argument("-j", dest="cores", type=int, default=4)
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "dobet" / "spec" / "values.csv"),
                        help="values.csv of the whole sign-off run (for fmax and fmin by corner)")
    args = parser.parse_args(argv)
    try:
        if args.what == "runs":
            OUT.mkdir(parents=True, exist_ok=True)
            runs(args.cores)
        else:
            plots(args.values)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
