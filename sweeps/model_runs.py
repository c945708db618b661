"""Recorded sweeps on the model: division against input frequency and supply, and every N."""

import argparse
import csv
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

from model import counters
from model.dobet import Divider, ModelError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
SUPPLY_POINTS = 5
FREQUENCIES_GHZ = [round(0.1 * 10 ** (k / 16), 4) for k in range(31)] + [2.4, 2.7]   # 0.1 to 7.5 GHz
ALL_N_GHZ = (2.4, 2.7)


class SweepError(Exception):
    """A corner's block benches failed, or their parameters can't be read."""


def parameters(corners, cores):
    """{corner: Divider} from a fresh run of the model bench's block benches on the extracted core,
    with no transistor search (search=0), run cores at a time."""
    runs, models = {}, {}
    pending = list(corners)
    while pending or runs:
        while pending and len(runs) < cores:
            corner = pending.pop(0)
            out = ROOT / "build" / "model-params" / corner
            command = ["signoff", "sim", "signoff/dobet.toml", "model", "--corner", corner, "--samples", "0",
                       "--at", "search=0", "-j", "1", "--out", str(out)]
            print("sweep: " + " ".join(command), flush=True)
            runs[corner] = (subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True), out)
        corner = next(iter(runs))
        process, out = runs.pop(corner)
        text = process.communicate()[0]
        found = sorted(out.glob(f"spec/model/{corner}*/model_params.json"))
        # signoff sim exits non-zero here because the search's figures, which model_fmax reads, are
        # not printed without the search: judge the run by its parameters and its printed model line
        if len(found) != 1 or f"model {corner} search=0.0: fmax_model_ghz=" not in text:
            raise SweepError(f"{corner}: the model bench gave no parameters:\n{text[-2000:]}")
        data = json.loads(found[0].read_text())
        try:
            models[corner] = Divider.from_points(corner, data["points"])
        except (KeyError, ModelError) as error:
            raise SweepError(f"{corner}: {error}") from error
    return models


def supplies(model):
    low, high = model.vdd_range
    return [round(low + (high - low) * k / (SUPPLY_POINTS - 1), 4) for k in range(SUPPLY_POINTS)]


def sweep_rows(models):
    rows = []
    for corner, model in models.items():
        for vdd in supplies(model):
            fmax, binding = model.fmax(vdd)
            fmin, floor = model.fmin(vdd)
            for ghz in sorted(set(FREQUENCIES_GHZ)):
                fin = ghz * 1e9
                row = {"corner": corner, "vdd_v": vdd, "fin_ghz": ghz, "divides": int(model.divides(100, fin, vdd)),
                       "fmin_mhz": f"{fmin / 1e6:.4g}", "fmin_limit": floor,
                       "fmax_ghz": f"{fmax / 1e9:.4g}", "fmax_limit": binding,
                       "delay_by8_ps": "", "delay_by9_ps": ""}
                low, high = model.frequencies[0], model.frequencies[-1]
                if low <= fin <= high:
                    row["delay_by8_ps"] = f"{model.input_to_fp(fin, vdd, mc=0) * 1e12:.4g}"
                    row["delay_by9_ps"] = f"{model.input_to_fp(fin, vdd, mc=1) * 1e12:.4g}"
                rows.append(row)
    return rows


def all_n_rows(models):
    rows = []
    for n in range(counters.N_MIN, counters.N_MAX + 1):
        p, s = counters.split(n)
        cycles = counters.input_cycles(mc for mc, _tc in counters.period(n))
        for corner, model in models.items():
            # the corner's own supply: the low end at ss, the high end at ff, 1.8 V at typical
            vdd = {"ss": model.vdd_range[0], "ff": model.vdd_range[1]}.get(corner[:2], 1.8)
            row = {"n": n, "p": p, "s": s, "cycles_per_period": cycles, "corner": corner, "vdd_v": vdd}
            for ghz in ALL_N_GHZ:
                divides = model.divides(n, ghz * 1e9, vdd) and cycles == n
                row[f"fout_mhz_{ghz:g}ghz"] = f"{ghz * 1e3 / cycles:.6g}"
                row[f"divides_{ghz:g}ghz"] = int(divides)
            rows.append(row)
    return rows


def write(path, rows, command, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write(f"# written by `{command}` on {datetime.date.today().isoformat()}: model figures, {note}\n")
        out.write("# parameters from the model bench's block benches on the extracted core at each corner "
                  "(signoff sim signoff/dobet.toml model --corner C --samples 0 --at search=0)\n")
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    # rows where the divider fails are written like the others
    failing = sum(any(key.startswith("divides") and not value for key, value in r.items()) for r in rows)
    print(f"sweep: wrote {path.relative_to(ROOT)} ({len(rows)} rows, {failing} with a failing point)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recorded sweeps on the model: division against input "
                                                 "frequency and supply, and every N.")
    parser.add_argument("what", choices=["sweep", "all-n"],
                        help="sweep (make sweep): doc/model_sweep.csv; all-n (make all-n): doc/model_all_n.csv")
    parser.add_argument("-j", dest="cores", type=int, default=5, help="corners run at once")
    args = parser.parse_args(argv)
    try:
        models = parameters(CORNERS, args.cores)
        if args.what == "sweep":
            write(ROOT / "doc" / "model_sweep.csv", sweep_rows(models), "make sweep",
                  "division by N = 100 against input frequency and supply (400 mVpp), fmin and fmax with the "
                  "limit that sets each, and the delay from the VCO's falling zero crossing to fp's edge")
        else:
            write(ROOT / "doc" / "model_all_n.csv", all_n_rows(models), "make all-n",
                  "every N from 64 to 511: the counters' model period (input cycles) and whether the divider "
                  "divides at 2.4 and 2.7 GHz at the corner's supply (400 mVpp)")
    except (SweepError, ModelError, ValueError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
