"""Figures of a supply-current trace over the pair walk (pure numpy; the bench gives the arrays).

- energy per transition: E_k = VDD * integral of the supply current over cycle k (the cycle in
  which the input moves from walk[k-1] to walk[k]);
- NED = (E_max - E_min) / E_max, NSD = std(E) / mean(E) over the 256 transitions;
- the data-dependent part alone: E_k - E_floor, E_floor = VDD * I_floor * cycle, I_floor the
  smallest mean current over the last STATIC_FRAC of any cycle (the settled, static current);
- TVLA: each cycle's current as NS samples (bin means: an integrating ADC at cycle / NS); a
  fixed class (the transition whose energy is furthest from the mean: the strongest contrast)
  against a random class (transitions drawn uniformly from the 256); Gaussian noise of
  NOISE_REL x the circuit's mean supply current added to every sample; Welch's t per sample
  for growing trace counts up to N_TRACES per class; max |t| and the count at which it first
  exceeds T_LIMIT (None if it does not).
"""
from __future__ import annotations

import numpy as np

from spec import value as spec_value

NS = spec_value("study.tvla_samples_per_cycle")   # the specification's TVLA conditions and limit
STATIC_FRAC = 0.1
NOISE_REL = spec_value("study.tvla_noise_rel")
N_TRACES = 20000          # traces per class the study runs (the stated count: study.tvla_traces, reports/unmet.md)
T_LIMIT = spec_value("study.tvla_t_max")
SEED = 20261216
CHECKPOINTS = (10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000)


def cumtrapz(t: np.ndarray, y: np.ndarray) -> np.ndarray:
    out = np.zeros_like(t)
    out[1:] = np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))
    return out


def integral_at(t, q, x):
    """The running integral q (cumtrapz of y over t) at times x (linear in between)."""
    return np.interp(x, t, q)


def cycle_energies(t, i, starts, cycle: float, vdd: float) -> np.ndarray:
    q = cumtrapz(t, i)
    a = integral_at(t, q, starts)
    b = integral_at(t, q, starts + cycle)
    return vdd * (b - a)


def binned(t, i, starts, cycle: float, ns: int = NS) -> np.ndarray:
    """[cycle][sample]: the mean current over each of ns equal bins of every cycle."""
    q = cumtrapz(t, i)
    edges = starts[:, None] + cycle * np.arange(ns + 1)[None, :] / ns
    qe = integral_at(t, q, edges.ravel()).reshape(edges.shape)
    return np.diff(qe, axis=1) / (cycle / ns)


def static_floor(t, i, starts, cycle: float) -> float:
    q = cumtrapz(t, i)
    a = integral_at(t, q, starts + (1 - STATIC_FRAC) * cycle)
    b = integral_at(t, q, starts + cycle)
    return float(np.min((b - a) / (STATIC_FRAC * cycle)))


def ned_nsd(e: np.ndarray) -> tuple[float, float]:
    e = np.asarray(e, float)
    return float((e.max() - e.min()) / e.max()), float(e.std() / e.mean())


def welch_t(a_sum, a_sq, b_sum, b_sq, n):
    ma, mb = a_sum / n, b_sum / n
    va = np.maximum(a_sq / n - ma ** 2, 0.0) * n / (n - 1)
    vb = np.maximum(b_sq / n - mb ** 2, 0.0) * n / (n - 1)
    den = np.sqrt(va / n + vb / n)
    with np.errstate(divide="ignore", invalid="ignore"):
        t = np.where(den > 0, (ma - mb) / den, 0.0)
    return t


def tvla(traces: np.ndarray, energies: np.ndarray, mean_current: float, *, noise_rel: float = NOISE_REL,
         n_traces: int = N_TRACES, seed: int = SEED, checkpoints=CHECKPOINTS) -> dict:
    """Fixed-vs-random Welch t-test on noisy copies of the per-transition current traces."""
    rng = np.random.default_rng(seed)
    traces = np.asarray(traces, float)
    traces = traces - traces.mean()          # centred: the sums of squares keep their precision
    fixed = int(np.argmax(np.abs(energies - energies.mean())))
    sigma = noise_rel * abs(mean_current)
    ns = traces.shape[1]
    sums = [np.zeros(ns), np.zeros(ns), np.zeros(ns), np.zeros(ns)]
    n_done, first, t_at = 0, None, {}
    chunk = 1000
    cps = [c for c in checkpoints if c <= n_traces]
    while n_done < n_traces:
        m = min(chunk, n_traces - n_done, (min(c for c in cps if c > n_done) - n_done) if any(c > n_done for c in cps) else chunk)
        fa = traces[fixed][None, :] + rng.normal(0.0, sigma, (m, ns))
        rb = traces[rng.integers(0, len(traces), m)] + rng.normal(0.0, sigma, (m, ns))
        sums[0] += fa.sum(0)
        sums[1] += (fa ** 2).sum(0)
        sums[2] += rb.sum(0)
        sums[3] += (rb ** 2).sum(0)
        n_done += m
        if n_done in cps:
            tmax = float(np.max(np.abs(welch_t(sums[0], sums[1], sums[2], sums[3], n_done))))
            t_at[n_done] = tmax
            if first is None and tmax > T_LIMIT:
                first = n_done
    return {"tvla_max_t": t_at[max(t_at)], "traces_to_4_5": first, "t_by_traces": {str(k): round(v, 3) for k, v in t_at.items()},
            "fixed_transition": fixed, "noise_sigma_a": sigma, "noise_rel": noise_rel, "samples_per_trace": ns,
            "traces_per_class": n_traces, "seed": seed}
