#!/usr/bin/env python3
"""Plot the datasheet's settling and trim figures from the files of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from balcor.measure import MeasurementError, read_wrdata  # noqa: E402

FIGURE = re.compile(r"^(residual_before_na|residual_na) = (\S+)$", re.M)


def settling(run_folder, out):
    cases = sorted((run_folder / "spec" / "program").glob("tt_data_code_1000*/program_wave.txt"))
    if not cases:
        raise MeasurementError(f"no program_wave.txt at tt under {run_folder}/spec/program")
    figure, (line, pixel) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for path in cases:
        label = "mobility " + re.search(r"pixel_mu_(\d+)", str(path)).group(1) + " cm2/Vs"
        data = read_wrdata(path, ["v(dl)", "i(vpix)"])
        line.plot(data["x"] * 1e6, data["v(dl)"], label=label)
        pixel.plot(data["x"] * 1e6, data["i(vpix)"] * 1e9, label=label)
    line.set_ylabel("data line (V)")
    pixel.set_ylabel("pixel current (nA)")
    pixel.set_xlabel("time (us)")
    pixel.set_ylim(-50, 1100)
    line.legend(fontsize=8)
    line.set_title("Code 1000, Icol 183 uA, 4 us, tt (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def trim(run_folder, out):
    logs = sorted((run_folder / "spec" / "trim").glob("tt_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise MeasurementError(f"no mismatch samples of the trim bench under {run_folder}/spec/trim")
    before, after = [], []
    for log in logs:
        found = FIGURE.findall(log.read_text())
        values = {name: [float(value) for key, value in found if key == name]
                  for name in ("residual_before_na", "residual_na")}
        if not values["residual_na"] or len(values["residual_na"]) != len(values["residual_before_na"]):
            raise MeasurementError(f"{log}: no residuals before and after trim")
        before.append(values["residual_before_na"])
        after.append(values["residual_na"])
    figure, axis = plt.subplots(figsize=(6, 3))
    for index, (first, last) in enumerate(zip(before, after), start=1):
        axis.plot([index] * len(first), first, "o", color="tab:gray", label="before trim" if index == 1 else None)
        axis.plot([index] * len(last), last, "o", color="tab:blue", label="after trim" if index == 1 else None)
    axis.axhspan(-0.4, 0.4, color="tab:green", alpha=0.15, label="limit after trim")
    axis.set_xlabel("mismatch sample (two cores each)")
    axis.set_ylabel("zero-data residual (nA)")
    axis.set_title("Trim at 27 C, tt (schematic)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/balcor", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args(argv)
    try:
        settling(args.run, args.out / "datasheet_settling.png")
        trim(args.run, args.out / "datasheet_trim.png")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
