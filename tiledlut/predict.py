from dataclasses import dataclass, field

import numpy as np

from .table import Device

SAMPLES = 20000
SEED = 1
HALVES = 2  # fully differential: the stage gain is the mean of its two half circuits


def nearest_correlation(matrix):
    values, vectors = np.linalg.eigh(0.5 * (matrix + matrix.T))
    values = np.clip(values, 1e-9, None)
    fixed = (vectors * values) @ vectors.T
    scale = np.sqrt(np.diag(fixed))
    return fixed / np.outer(scale, scale)


def log_variance(distribution):
    """Variance of ln x for one fitted quantity."""
    if distribution.family == "lognormal":
        return distribution.sigma**2
    return float(np.log1p((distribution.std() / distribution.mean())**2))


def draw(device, count, rng, fixed_current=True):
    """gm/ID, gds/ID and ID over its mean for one device, correlated as in the table.

    With fixed_current the latent normals are conditioned on the ID term at its mean, because a
    device that is given its current moves its Vgs. Without it the device holds its Vgs (a mirror
    output) and its own mismatch moves its current.
    """
    corr = nearest_correlation(device.point.correlation)
    if fixed_current:
        keep = [0, 2]
        cross = corr[np.ix_(keep, [1])]
        covariance = corr[np.ix_(keep, keep)] - cross @ cross.T + 1e-12 * np.eye(2)
        z = rng.standard_normal((count, 2)) @ np.linalg.cholesky(covariance).T
        return device["gm_id"].from_latent(z[:, 0]), device["gds_id"].from_latent(z[:, 1]), np.ones(count)
    z = rng.standard_normal((count, 3)) @ np.linalg.cholesky(corr + 1e-12 * np.eye(3)).T
    current = device["id"].from_latent(z[:, 1]) / device["id"].mean()
    return device["gm_id"].from_latent(z[:, 0]), device["gds_id"].from_latent(z[:, 2]), current


@dataclass
class Biased:
    """A device at its bias current, with its mean gm/ID and gds/ID along ln(ID/bias) in log."""
    device: Device
    current: float  # A
    held: bool = False  # Vgs held by a mirror, so this device sets the current of its half
    log_current: np.ndarray = field(default_factory=lambda: np.zeros(1))
    log_gm_id: np.ndarray = field(default_factory=lambda: np.zeros(1))
    log_gds_id: np.ndarray = field(default_factory=lambda: np.zeros(1))

    def along(self, log_current):
        return (np.exp(np.interp(log_current, self.log_current, self.log_gm_id)),
                np.exp(np.interp(log_current, self.log_current, self.log_gds_id)))


@dataclass
class Gain:
    samples: np.ndarray

    @property
    def mean(self):
        return float(self.samples.mean())

    @property
    def sigma(self):
        return float(self.samples.std(ddof=1))

    @property
    def mean_db(self):
        return float((20 * np.log10(self.samples)).mean())

    @property
    def sigma_db(self):
        return float((20 * np.log10(self.samples)).std(ddof=1))


def half_gain(input_device, loads, conductance, common, rng):
    """gm1/(gds1 + gds2) of one half circuit, every device carrying the current of its half."""
    count = len(common)
    own = np.zeros(count)
    drawn = []
    for part in [input_device, *loads]:
        gm_id, gds_id, current = draw(part.device, count, rng, fixed_current=not part.held)
        own = own + np.log(current)
        drawn.append((gm_id, gds_id))

    # A held device's own mismatch already sits in its draw, so it moves along the mean
    # curves with the common current only.
    scale = np.exp(common + own)
    terms = []
    for part, (gm_id, gds_id) in zip([input_device, *loads], drawn):
        gm_shift, gds_shift = part.along(common if part.held else common + own)
        terms.append((gm_id * gm_shift * part.current * scale, gds_id * gds_shift * part.current * scale))
    output = conductance + sum(gds for _, gds in terms)
    return terms[0][0] / output


def stage_gain(input_device, loads, conductance=0.0, bias_sigma=0.0, count=SAMPLES, seed=SEED, halves=HALVES):
    """Differential stage gain as a distribution.

    input_device and loads are Biased devices of one half. bias_sigma is the spread of ln(ID) that both
    halves share, from the mirror chain that sets the stage's current.
    """
    if sum(part.held for part in [input_device, *loads]) > 1:
        raise ValueError("one device at most can set the current of a half circuit")
    rng = np.random.default_rng(seed)
    common = bias_sigma * rng.standard_normal(count)
    total = sum(half_gain(input_device, loads, conductance, common, rng) for _ in range(halves))
    return Gain(total / halves)


def describe(name, condition, gain, fixed=None, count=SAMPLES, seed=SEED):
    text = (f"{name} at {condition}: gain {gain.mean:.2f} V/V (sigma {gain.sigma:.3g}), "
            f"{gain.mean_db:.2f} dB (sigma {gain.sigma_db:.3g} dB")
    if fixed is not None:
        text += f", {fixed.sigma_db:.3g} dB at fixed bias current"
    return text + f"), {count} draws, seed {seed}"
