#!/usr/bin/env python3
"""Input-referred noise of the first stage during integration, estimated from .noise.

The noise deck (architecture, Benches: noise) holds the core's first stage in its integration
state and reads the differential drain current through a noiseless transresistance rt, so
noise.dat (frequency, onoise_spectrum in V/sqrt(Hz)) gives the one-sided current density
S_i(f) = (onoise/rt)^2 in A^2/Hz. Its run.log gives noise_g0 (A/V, low-frequency
transconductance from the differential input to that current), noise_tint (s, the
integration time T), noise_rt (ohm) and noise_rsrc (ohm, the bench's source resistance in
each input leg, noiseless in the deck).

An integrate-and-decide stage weighs the density by the integrator's response (design review,
R6):  sigma^2 = Integral_0^inf S_i(f) sinc^2(pi f T) df / G0^2,  sinc(x) = sin(x)/x.
S_i is interpolated log-log between the .noise points and held at its first value below
them; the integral is taken by Gauss-Legendre on pieces split at every .noise point and at
every null k/T of the weight, so the weight's lobes are never sampled by the coarse log grid.
The sweep must start at or below 0.01/T, where the weight is 1 within 0.04%.
Above the last frequency f_stop (at least 20/T) the tail is bounded by the weight's envelope
1/(pi f T)^2: S_i(f_stop) / (pi^2 T^2 f_stop), added and printed as a share.

The bench's source resistors are computed apart, as white thermal noise of two legs:
sigma_src^2 = 8 k T_K rsrc / (2 T).

Prints noise_uv, noise_source_uv and noise_tail_share (the tail's share of sigma^2).
"""

import argparse
import math

import numpy as np

from measure_io import MeasureError, env_param, log_values, main_guard, read_wrdata, run_dir

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
LEAST_STOP = 20  # f_stop * T at least: the tail bound then adds under 1% to sigma^2
NODES = 12  # Gauss-Legendre nodes a piece: each piece is smooth (one power law, part of one lobe)
SAY = "noise: estimate from .noise (ngspice has no periodic noise analysis; devices are silent in transient)"


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="run folder holding noise.dat and run.log (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature in C for the source resistors (default: $SIGNOFF_TEMP)")
    return parser.parse_args(argv)


def density(f, s, at):
    """S_i at frequencies at: log-log interpolation, held at s[0] below f[0]."""
    return np.exp(np.interp(np.log(np.maximum(at, f[0])), np.log(f), np.log(s)))


def weighted_integral(f, s, tint):
    """(Integral_0^f_stop S sinc^2(pi f T) df, tail bound above f_stop)."""
    stop = f[-1]
    nulls = np.arange(1, math.floor(stop * tint) + 1) / tint
    cuts = np.unique(np.concatenate(([0.0], f, nulls[nulls < stop])))
    x, w = np.polynomial.legendre.leggauss(NODES)
    body = 0.0
    for start in range(0, cuts.size - 1, 100000):  # in slices, to bound memory
        a, b = cuts[start:start + 100001][:-1], cuts[start:start + 100001][1:]
        half = (b - a) / 2
        at = (a + b)[:, None] / 2 + half[:, None] * x[None, :]
        body += float(np.sum(half[:, None] * w[None, :] * density(f, s, at) * np.sinc(at * tint) ** 2))
    tail = s[-1] / (math.pi ** 2 * tint ** 2 * stop)
    return body, tail


def measure(args):
    folder = run_dir(args.dir)
    temp = args.temp if args.temp is not None else env_param("temp")
    kelvin = temp + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasureError(f"the temperature {temp} C is below absolute zero")
    told = log_values(folder / "run.log", ["noise_g0", "noise_tint", "noise_rt", "noise_rsrc"])
    g0, tint, rt, rsrc = told["noise_g0"], told["noise_tint"], told["noise_rt"], told["noise_rsrc"]
    data = read_wrdata(folder / "noise.dat", ["onoise_spectrum"], "frequency")
    f, onoise = data["frequency"], data["onoise_spectrum"]
    if f[0] <= 0:
        raise MeasureError(f"noise.dat starts at {f[0]} Hz; frequencies must be positive")
    if np.any(onoise <= 0):
        raise MeasureError("noise.dat has a zero or negative onoise_spectrum: no log-log interpolation")
    if f[-1] * tint < LEAST_STOP * (1 - 1e-6):
        raise MeasureError(f"noise.dat stops at {f[-1]:.4g} Hz, below {LEAST_STOP}/T = {LEAST_STOP / tint:.4g} Hz "
                           f"(T = {tint:.4g} s): extend the .noise sweep")
    if f[0] * tint > 0.01:
        raise MeasureError(f"noise.dat starts at {f[0]:.4g} Hz, above 0.01/T = {0.01 / tint:.4g} Hz: "
                           "start the .noise sweep lower")
    s = (onoise / rt) ** 2
    body, tail = weighted_integral(f, s, tint)
    sigma2 = (body + tail) / g0 ** 2
    source2 = 8 * BOLTZMANN * kelvin * rsrc / (2 * tint)
    return [SAY,
            ("noise_uv", math.sqrt(sigma2) * 1e6),
            ("noise_source_uv", math.sqrt(source2) * 1e6),
            ("noise_tail_share", tail / (body + tail))]


if __name__ == "__main__":
    arguments = options()
    main_guard("noise_measure", lambda: measure(arguments))
