"""Fits the CTIA trim code map of each range from a trim bench run at every corner."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CODES = 16
RANGES = {"": ("10 MHz", (8.0, 13.0)), "_low": ("2.5 MHz", (2.0, 3.3)), "_wide": ("20 MHz", (16.0, 26.0))}
NOMINAL_CORNER = "tt"
EXTRAPOLATED = 6  # codes past either end


class MapError(Exception):
    pass


def figures_of(folder):
    """Every 'name = number' line that the trim bench and its post-processing printed."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            raise MapError(f"{path} is missing")
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    raise MapError(f"{path} gives {match[1]} as {match[2]!r}, not a number") from None
                if not math.isfinite(found[match[1]]):
                    raise MapError(f"{path} gives {match[1]} as {match[2]}")
    return found


def edges(found, suffix, where):
    try:
        return np.array([found[f"bw{suffix}_code{code}_mhz"] for code in range(CODES)])
    except KeyError as missing:
        raise MapError(f"{where} lacks {missing.args[0]}") from None


def ideal_code(band_edges, target):
    """The code, between steps, at which the band edge would sit on target (ln bw is near linear in code).

    A corner whose edges all lie on one side of the target gets a code past the end, from the
    slope of its last step, so that it still pulls the fit the right way; the map then holds
    it at 0 or 15. Past EXTRAPOLATED codes the corner is out of the trim's reach.
    """
    logs = np.log(band_edges)
    wanted = math.log(target)
    if logs[0] < wanted:
        code = (wanted - logs[0]) / (logs[1] - logs[0])
    elif wanted < logs[-1]:
        code = CODES - 1 + (wanted - logs[-1]) / (logs[-1] - logs[-2])
    else:
        return float(np.interp(-wanted, -logs, np.arange(CODES)))
    if not -EXTRAPOLATED <= code <= CODES - 1 + EXTRAPOLATED:
        raise MapError(f"no code reaches {target:.3f} MHz: the edges run from {band_edges[0]:.3f} to {band_edges[-1]:.3f}")
    return float(code)


def fit(taus, codes, nominal_tau):
    """Least-squares centre and slope of code = centre + slope ln(nominal_tau / tau)."""
    x = np.log(nominal_tau / np.asarray(taus))
    if np.ptp(x) < 0.01:
        raise MapError("the replica's time constant spreads less than 1 % over the corners, so no slope can be fitted")
    slope, centre = np.polyfit(x, np.asarray(codes), 1)
    return float(centre), float(slope)


def applied(centre, slope, nominal_tau, tau):
    return int(min(CODES - 1, max(0, math.floor(0.5 + centre + slope * math.log(nominal_tau / tau)))))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="the trim bench's folder of a signoff run, holding one folder a corner")
    options = parser.parse_args(argv)
    root = Path(options.runs)
    corners = sorted(folder.name for folder in root.iterdir() if folder.is_dir() and "_sample_" not in folder.name)
    if NOMINAL_CORNER not in corners or len(corners) < 3:
        raise MapError(f"{root} holds {corners}, not the typical corner and at least two others")
    found = {corner: figures_of(root / corner) for corner in corners}
    nominal_tau = found[NOMINAL_CORNER]["replica_tau_ns"]
    print(f"replica_nominal = {nominal_tau:.4f} ns")
    for suffix, (name, (low, high)) in RANGES.items():
        target = math.sqrt(low * high)
        taus = [found[corner]["replica_tau_ns"] for corner in corners]
        ideal = [ideal_code(edges(found[corner], suffix, corner), target) for corner in corners]
        centre, slope = fit(taus, ideal, nominal_tau)
        print(f"\n{name} range, target {target:.3f} MHz: map_centre{suffix} = {centre:.3f}, map_slope{suffix} = {slope:.2f}")
        print("corner, replica tau (ns), ideal code, fitted code, band edge at it (MHz), off target (%)")
        for corner, tau, best in zip(corners, taus, ideal):
            code = applied(centre, slope, nominal_tau, tau)
            edge = edges(found[corner], suffix, corner)[code]
            print(f"{corner}, {tau:.3f}, {best:.2f}, {code}, {edge:.3f}, {100 * (edge / target - 1):+.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MapError as error:
        sys.exit(f"error: {error}")
