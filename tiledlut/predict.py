from dataclasses import dataclass

import numpy as np

SAMPLES = 20000
SEED = 1


def nearest_correlation(matrix):
    values, vectors = np.linalg.eigh(0.5 * (matrix + matrix.T))
    values = np.clip(values, 1e-9, None)
    fixed = (vectors * values) @ vectors.T
    scale = np.sqrt(np.diag(fixed))
    return fixed / np.outer(scale, scale)


def draw(device, count, rng, fixed_current=True):
    """gm/ID and gds/ID draws for one device, correlated as in the table.

    With fixed_current the drain current is held at its mean: the latent normals are
    conditioned on the ID term, because a current-biased device moves its Vgs, not its ID.
    """
    corr = nearest_correlation(device.point.correlation)
    keep = [0, 2]
    if fixed_current:
        cross = corr[np.ix_(keep, [1])]
        covariance = corr[np.ix_(keep, keep)] - cross @ cross.T
    else:
        covariance = corr[np.ix_(keep, keep)]
    covariance = covariance + 1e-12 * np.eye(2)
    z = rng.standard_normal((count, 2)) @ np.linalg.cholesky(covariance).T
    return device["gm_id"].from_latent(z[:, 0]), device["gds_id"].from_latent(z[:, 1])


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


def stage_gain(input_device, input_current, loads, conductance=0.0, count=SAMPLES, seed=SEED,
               fixed_current=True):
    """gm1/(gds1 + gds2) as a distribution; loads is a list of (device, current) on the output node."""
    rng = np.random.default_rng(seed)
    gm_id, gds_id = draw(input_device, count, rng, fixed_current)
    gm = gm_id * input_current
    output = gds_id * input_current + conductance
    for device, current in loads:
        _, load_gds_id = draw(device, count, rng, fixed_current)
        output = output + load_gds_id * current
    return Gain(gm / output)


def describe(name, condition, gain, count=SAMPLES, seed=SEED):
    return (f"{name} at {condition}: gain {gain.mean:.2f} V/V (sigma {gain.sigma:.3g}), "
            f"{gain.mean_db:.2f} dB (sigma {gain.sigma_db:.3g} dB), {count} draws, seed {seed}")
