# Generates the datasheet curves doc/transfer.png, doc/dark_shift.png,
# doc/noise_shares.png and doc/pwm_phase.png from the outputs of a sign-off run,
# the model records and the dark-current curve run:
#   python3 doc/plots.py build/signoff/mitlux build/model_records build/curves doc

import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_125c"]
LEVELS = [2, 5, 10, 20, 40, 60, 80, 100]


def fail(message):
    sys.exit(f"plots: {message}")


def figures(path):
    """Read the 'name = value' lines of one log."""
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    values = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    fail(f"unparsed value in {path}: {line.strip()}")
    return values


def table(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"{path} is empty")
    return rows


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def transfer(run, records, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        values = figures(os.path.join(run, "spec", "linearity", corner, "run.log"))
        readings = [values.get(f"vdiff_frame{index}_v") for index in range(1, 9)]
        if None in readings:
            fail(f"the linearity run at {corner} lacks a frame")
        slope = (readings[-1] - readings[0]) / (LEVELS[-1] - LEVELS[0])
        inl = [100 * (reading - (readings[0] + slope * (level - LEVELS[0]))) / readings[-1]
               for level, reading in zip(LEVELS, readings)]
        upper.plot(LEVELS, readings, "o-", label=f"{corner}, transistors")
        lower.plot(LEVELS, inl, "o-", label=f"{corner}, transistors")
        model = table(os.path.join(records, f"linearity_{corner}.csv"))
        lower.plot([float(row["level_pct"]) for row in model],
                   [float(row["inl_pct"]) for row in model], ":", label=f"{corner}, model")
    upper.set_ylabel("Held Vdiff (V)")
    upper.grid(True)
    upper.legend(fontsize=7)
    lower.set_xlabel("Photocurrent (% of full scale)")
    lower.set_ylabel("INL (% of full scale)")
    lower.axhline(0.2, color="red", linewidth=0.8)
    lower.axhline(-0.2, color="red", linewidth=0.8)
    lower.set_ylim(-0.25, 0.25)
    lower.grid(True)
    lower.legend(fontsize=6, ncol=2)
    save(figure, os.path.join(out, "transfer.png"))


def dark_shift(curves, out):
    points = {}
    for folder in glob.glob(os.path.join(curves, "spec", "dark_curve", "*")):
        match = re.search(r"dark_step_([0-9.]+)n.*temp_(-?[0-9.]+)$", os.path.basename(folder))
        if not match:
            fail(f"unexpected run folder {folder}")
        values = figures(os.path.join(folder, "run.log"))
        # The deck's own shift keeps the digits that two absolute readings lose.
        if "shift_mv" not in values:
            fail(f"{folder} lacks its reading")
        shift = values["shift_mv"]
        points.setdefault(float(match.group(2)), []).append((float(match.group(1)), shift))
    if len(points) != 3:
        fail(f"the dark curve run has {len(points)} temperatures, not 3")
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for temperature in sorted(points):
        pairs = sorted(points[temperature])
        axes.plot([pair[0] for pair in pairs], [pair[1] for pair in pairs], "o-",
                  label=f"{temperature:.0f} C")
    axes.set_xlabel("Dark current on both diodes (nA)")
    axes.set_ylabel("Vdiff shift at full scale (mV)")
    axes.grid(True)
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "dark_shift.png"))


def noise_shares(run, out):
    values = figures(os.path.join(run, "spec", "noise", "tt_3v3_27c", "post.log"))
    # The steering share is the sum of the diode's two moves and its frozen op-amp
    # share, which are drawn instead.
    shares = {name[len("share_"):-len("_uv")].replace("_", " "): value
              for name, value in values.items()
              if name.startswith("share_") and name != "share_steering_uv"}
    if len(shares) < 5 or "noise_uv" not in values:
        fail("the noise run lacks its shares")
    names = sorted(shares, key=shares.get)
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.barh(names, [shares[name] for name in names])
    axes.set_xlabel("uV rms in Vdiff")
    axes.set_title(f"Noise at zero light, tt: {values['noise_uv']:.1f} uV rms in all", fontsize=9)
    axes.tick_params(axis="y", labelsize=7)
    axes.grid(True, axis="x")
    save(figure, os.path.join(out, "noise_shares.png"))


def pwm_phase(run, records, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        model = table(os.path.join(records, f"pwm_{corner}.csv"))
        axes.plot([float(row["pulse_start_us"]) for row in model],
                  [float(row["error_pct"]) for row in model], "-", label=f"{corner}, model")
        values = figures(os.path.join(run, "spec", "pwm_phase", corner, "run.log"))
        middle = values.get("vdiff_mid_window_v")
        # pulse starts of the bench's other three frames, the split one a period early
        starts = {"vdiff_end_at_close_v": 128 - 12.8, "vdiff_split_v": 128 - 6.4,
                  "vdiff_start_at_open_v": 0.0}
        readings = [values.get(name) for name in starts]
        if middle is None or None in readings:
            fail(f"the PWM run at {corner} lacks its readings")
        axes.plot(list(starts.values()), [100 * (value - middle) / middle for value in readings],
                  "o", label=f"{corner}, transistors")
    axes.axhline(-0.2, color="red", linewidth=0.8)
    axes.axhline(0.2, color="red", linewidth=0.8)
    axes.set_xlabel("Pulse start after the window opens (us)")
    axes.set_ylabel("Reading against mid-window (%)")
    axes.grid(True)
    axes.legend(fontsize=6)
    save(figure, os.path.join(out, "pwm_phase.png"))


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plots.py SIGNOFF_RUN MODEL_RECORDS CURVES OUT")
    run, records, curves, out = sys.argv[1:]
    transfer(run, records, out)
    dark_shift(curves, out)
    noise_shares(run, out)
    pwm_phase(run, records, out)


if __name__ == "__main__":
    main()
