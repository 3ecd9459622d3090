import json
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import sweep

QUANTITIES = ("gm_id", "id", "gds_id")
FAMILIES = ("normal", "lognormal")
SPREAD_TERMS = ("area", "width", "instance")
FORMAT = "tiledlut-1"


class FitError(RuntimeError):
    pass


# DISTRIBUTIONS

def fit_family(samples):
    """Maximum-likelihood normal and log-normal fits over the last axis; the better one wins."""
    samples = np.asarray(samples, dtype=float)
    count = samples.shape[-1]

    mu_normal = samples.mean(axis=-1)
    sigma_normal = samples.std(axis=-1)
    positive = np.all(samples > 0, axis=-1)
    logs = np.log(np.where(samples > 0, samples, 1.0))
    mu_log = logs.mean(axis=-1)
    sigma_log = logs.std(axis=-1)
    if np.any(sigma_normal <= 0) or np.any(positive & (sigma_log <= 0)):
        raise FitError("zero spread in a sample set, the mismatch draw did not reach the devices")

    with np.errstate(divide="ignore"):
        likelihood_normal = -0.5 * count * (np.log(2 * np.pi * sigma_normal**2) + 1)
        likelihood_log = (-0.5 * count * (np.log(2 * np.pi * np.where(positive, sigma_log, 1.0)**2) + 1)
                          - logs.sum(axis=-1))
    lognormal = positive & (likelihood_log > likelihood_normal)

    mu = np.where(lognormal, mu_log, mu_normal)
    sigma = np.where(lognormal, sigma_log, sigma_normal)
    return lognormal, mu, sigma


def latent(samples, lognormal, mu, sigma):
    values = np.where(lognormal[..., None], np.log(np.abs(samples)), samples)
    return (values - mu[..., None]) / sigma[..., None]


def correlation(latents):
    """3x3 correlation of the standardised latent variables, over the last axis."""
    stacked = np.stack(latents, axis=-2)
    centred = stacked - stacked.mean(axis=-1, keepdims=True)
    scale = np.sqrt((centred**2).sum(axis=-1))
    normed = centred / scale[..., None]
    matrix = normed @ np.swapaxes(normed, -1, -2)
    return np.clip(matrix, -1.0, 1.0)


# SPREAD MODEL

def spread_design(widths, instances, length):
    """Rows of the variance model for samples of k instances of W/k each.

    One instance of width w carries area/(w L) + width/w**2 + instance. The k instances of
    a sample average, so the sample variance is area/(W L) + width k/W**2 + instance/k.
    """
    widths = np.asarray(widths, dtype=float)
    instances = np.asarray(instances, dtype=float)
    return np.stack([1.0 / (widths * length), instances / widths**2, 1.0 / instances], axis=-1)


def spread_variance(coefficients, width, instances, length):
    return np.einsum("...j,...j->...", spread_design(width, instances, length), coefficients)


def fit_spread(variances, widths, instances, length):
    """Non-negative fit of area, width and instance terms, in relative error per config."""
    variances = np.asarray(variances, dtype=float)
    design = spread_design(widths, instances, length)
    flat = variances.reshape(-1, variances.shape[-1])
    result = np.empty((flat.shape[0], 3))
    for index, row in enumerate(flat):
        if np.any(row <= 0):
            raise FitError("non-positive sample variance in the spread fit")
        weighted = design / row[:, None]
        result[index], _ = nnls(weighted, np.ones_like(row))
    return result.reshape(variances.shape[:-1] + (3,))


def log_variance(samples):
    """Variance of ln x, the spread measure that scales with area; falls back to (sd/mean)**2."""
    positive = np.all(samples > 0, axis=-1)
    logs = np.log(np.where(samples > 0, samples, 1.0))
    relative = samples.var(axis=-1, ddof=1) / samples.mean(axis=-1)**2
    return np.where(positive, logs.var(axis=-1, ddof=1), relative)


# SMALL SIGNAL

def small_signal(currents, vgs, vds_step):
    """gm/ID, ID and gds/ID from the drain currents below and above each Vds point."""
    low, high = currents[:, 0], currents[:, 1]
    drain = 0.5 * (low + high)
    gm_id = np.gradient(np.log(drain), vgs, axis=1, edge_order=2)
    gds_id = (high - low) / (2 * vds_step) / drain
    return {"gm_id": gm_id, "id": drain, "gds_id": gds_id}


# TABLE

def _group(runs):
    tables = {run.table for run in runs}
    if len(tables) != 1:
        raise FitError(f"one table at a time, got {sorted(tables)}")
    lengths = sorted({run.length for run in runs})
    configs = sorted({(run.width, run.instances) for run in runs})
    first = runs[0]
    grid = {}
    for run in runs:
        if (run.family, run.vds, tuple(run.vgs()), run.samples, run.seed, run.vds_step) != \
                (first.family, first.vds, tuple(first.vgs()), first.samples, first.seed, first.vds_step):
            raise FitError(f"{run.table} {run.name}: sweep grid differs from {first.name}")
        grid[(run.length, run.width, run.instances)] = run
    missing = [(length, width, k) for length in lengths for width, k in configs
               if (length, width, k) not in grid]
    if missing:
        raise FitError(f"{first.table}: missing runs {missing}")
    return first, lengths, configs, grid


def fit_table(runs, runs_root=None):
    first, lengths, configs, grid = _group(runs)
    runs_root = runs_root or first.spec.lut_dir / "runs"
    vgs = first.vgs()
    shape = (len(lengths), len(first.vds), len(vgs), len(configs))

    fits = {name: {"lognormal": np.zeros(shape, bool), "mu": np.zeros(shape), "sigma": np.zeros(shape)}
            for name in QUANTITIES}
    variance = {name: np.zeros(shape) for name in QUANTITIES}
    corr = np.zeros(shape + (3, 3))

    for i, length in enumerate(lengths):
        for c, (width, instances) in enumerate(configs):
            run = grid[(length, width, instances)]
            values = small_signal(sweep.read_run(run, runs_root), vgs, run.vds_step)
            latents = []
            for name in QUANTITIES:
                lognormal, mu, sigma = fit_family(values[name])
                fits[name]["lognormal"][i, :, :, c] = lognormal
                fits[name]["mu"][i, :, :, c] = mu
                fits[name]["sigma"][i, :, :, c] = sigma
                variance[name][i, :, :, c] = log_variance(values[name])
                latents.append(latent(values[name], lognormal, mu, sigma))
            corr[i, :, :, c] = correlation(latents)

    widths = [width for width, _ in configs]
    partitions = [k for _, k in configs]
    spread = {}
    for name in QUANTITIES:
        spread[name] = np.stack([fit_spread(variance[name][i], widths, partitions, length)
                                 for i, length in enumerate(lengths)])

    corner, temperature = sweep.CONDITIONS[first.condition]
    return {
        "format": FORMAT,
        "device_family": first.family,
        "device": first.device,
        "condition": first.condition,
        "corner": corner,
        "temperature": temperature,
        "samples": first.samples,
        "seed": first.seed,
        "vds_step": first.vds_step,
        "length": list(lengths),
        "vds": list(first.vds),
        "vgs": vgs,
        "configs": [{"width": width, "instances": k} for width, k in configs],
        "quantities": list(QUANTITIES),
        "fit": {name: {"family": np.where(fits[name]["lognormal"], "lognormal", "normal"),
                       "mu": fits[name]["mu"], "sigma": fits[name]["sigma"]} for name in QUANTITIES},
        "correlation": corr,
        "spread_terms": list(SPREAD_TERMS),
        "spread": spread,
    }


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return _plain(value.tolist())
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.7g}")
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.str_):
        return str(value)
    return value


def write_table(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(_plain(table), separators=(",", ":")) + "\n")
    temporary.replace(path)


def table_path(device, condition, lut_dir=None, family=sweep.DEFAULT_FAMILY):
    """A table's file, in the family's folder unless lut_dir is given."""
    return Path(lut_dir or sweep.family_spec(family).lut_dir) / f"{device}_{condition}.json"


def fit_all(runs, lut_dir=None, runs_root=None, report=print):
    families = {run.family for run in runs}
    if len(families) != 1:
        raise FitError(f"one family at a time, got {sorted(families)}")
    lut_dir = Path(lut_dir or sweep.family_spec(families.pop()).lut_dir)
    runs_root = runs_root or lut_dir / "runs"
    written = []
    for table in sorted({run.table for run in runs}):
        members = [run for run in runs if run.table == table]
        data = fit_table(members, runs_root)
        path = table_path(data["device"], data["condition"], lut_dir)
        write_table(data, path)
        written.append(path)
        if report:
            report(f"fit: {path}")
    return written
