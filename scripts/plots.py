"""Draws the datasheet curves from the typical-corner runs that `make` leaves in build/signoff."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import figures  # noqa: E402
from meas.data import read_ac, read_tran  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc")


def run_folder(bench):
    return RUNS / f"ardvane.sim.{bench}" / "spec" / bench / "tt"


def response():
    frequency, high = read_ac(run_folder("ac") / "ac.txt", ("vout", "vin", "tia", "chf", "rej"))
    low_frequency, low = read_ac(run_folder("ac_low") / "ac_low.txt", ("vout", "vin"))
    figure, (gain, impedance) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    gain.semilogx(frequency, figures.db(high["vout"]), label="10 MHz range")
    gain.semilogx(low_frequency, figures.db(low["vout"]), label="2.5 MHz range")
    gain.axhline(60, color="grey", linewidth=0.5)
    gain.set_ylim(0, 66)
    gain.set_ylabel("transimpedance (dBOhm)")
    gain.legend()
    gain.grid(True, which="both", linewidth=0.3)
    impedance.semilogx(frequency, np.abs(high["vin"]), label="10 MHz range")
    impedance.semilogx(low_frequency, np.abs(low["vin"]), label="2.5 MHz range")
    impedance.axhline(20, color="grey", linewidth=0.5)
    impedance.axvspan(40e6, 200e6, color="grey", alpha=0.1)
    impedance.set_ylabel("differential input impedance (Ohm)")
    impedance.set_xlabel("frequency (Hz)")
    impedance.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Ardvane at tt, extracted rejamp core (benches ac and ac_low)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "response.png", dpi=90)


def step():
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for name, label in (("step.txt", "10 MHz range"), ("step_low.txt", "2.5 MHz range")):
        time, waves = read_tran(run_folder("step") / name, ("vout",))
        axis.plot(time * 1e9, waves["vout"] * 1e3, label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.suptitle("0.4 mA input step at tt, extracted rejamp core (bench step)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "step.png", dpi=90)


if __name__ == "__main__":
    response()
    step()
