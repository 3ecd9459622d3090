import numpy as np
import pytest

from tiledlut import fit

COUNT = 2000


def test_normal_samples_recovered():
    samples = np.random.default_rng(1).normal(5.0, 0.5, COUNT)
    lognormal, mu, sigma = fit.fit_family(samples)
    assert not lognormal
    assert mu == pytest.approx(5.0, abs=3 * 0.5 / np.sqrt(COUNT))
    assert sigma == pytest.approx(0.5, rel=0.05)


def test_lognormal_samples_recovered():
    samples = np.random.default_rng(2).lognormal(-2.0, 0.4, COUNT)
    lognormal, mu, sigma = fit.fit_family(samples)
    assert lognormal
    assert mu == pytest.approx(-2.0, abs=3 * 0.4 / np.sqrt(COUNT))
    assert sigma == pytest.approx(0.4, rel=0.05)


def test_negative_samples_stay_normal():
    samples = np.random.default_rng(3).normal(0.1, 0.2, COUNT)
    lognormal, mu, sigma = fit.fit_family(samples)
    assert not lognormal
    assert sigma == pytest.approx(0.2, rel=0.05)


def test_fit_over_leading_axes():
    rng = np.random.default_rng(4)
    samples = np.stack([rng.normal(3.0, 0.3, (2, 3, COUNT)), rng.lognormal(1.0, 0.5, (2, 3, COUNT))])
    lognormal, mu, sigma = fit.fit_family(samples)
    assert lognormal.shape == (2, 2, 3)
    assert not lognormal[0].any() and lognormal[1].all()
    assert np.allclose(mu[1], 1.0, atol=0.05)
    assert np.allclose(sigma[0], 0.3, rtol=0.06)


def test_zero_spread_is_an_error():
    with pytest.raises(fit.FitError, match="zero spread"):
        fit.fit_family(np.full(100, 2.0))


def test_correlation_recovered_with_signs():
    truth = np.array([[1.0, -0.8, 0.5], [-0.8, 1.0, -0.3], [0.5, -0.3, 1.0]])
    z = np.random.default_rng(5).multivariate_normal(np.zeros(3), truth, COUNT).T
    samples = [np.exp(2.5 + 0.05 * z[0]), 1e-5 * (1 + 0.02 * z[1]), np.exp(-1.0 + 0.3 * z[2])]
    latents = []
    for values in samples:
        lognormal, mu, sigma = fit.fit_family(values)
        latents.append(fit.latent(values, np.asarray(lognormal), np.asarray(mu), np.asarray(sigma)))
    found = fit.correlation(latents)
    assert np.allclose(found, truth, atol=0.05)
    assert np.allclose(np.diag(found), 1.0)


# SPREAD MODEL

WIDTHS = [4.0, 4.0, 8.0, 8.0]
INSTANCES = [1, 4, 1, 4]
LENGTH = 0.13


def test_spread_terms_recovered():
    truth = np.array([4e-3, 2e-4, 6e-4])  # area um2, width um2, per instance
    variances = fit.spread_variance(truth, WIDTHS, INSTANCES, LENGTH)
    found = fit.fit_spread(variances, WIDTHS, INSTANCES, LENGTH)
    assert np.allclose(found, truth, rtol=1e-6)


def test_spread_model_form():
    # one instance: area/(w L) + width/w**2 + instance; k averaged instances divide by k
    terms = np.array([1.0, 2.0, 3.0])
    width, instances = 6.0, 3
    expected = (1.0 / (2.0 * LENGTH) + 2.0 / 2.0**2 + 3.0) / instances
    assert fit.spread_variance(terms, width, instances, LENGTH) == pytest.approx(expected)


def test_spread_terms_from_noisy_variances():
    truth = np.array([4e-3, 2e-4, 6e-4])
    rng = np.random.default_rng(6)
    clean = fit.spread_variance(truth, WIDTHS, INSTANCES, LENGTH)
    noisy = clean * (1 + 0.05 * rng.standard_normal((200, 4)))
    found = fit.fit_spread(noisy, WIDTHS, INSTANCES, LENGTH)
    predicted = fit.spread_variance(found, 6.0, 2, LENGTH)
    assert np.median(predicted) == pytest.approx(fit.spread_variance(truth, 6.0, 2, LENGTH), rel=0.05)


def test_log_variance():
    samples = np.random.default_rng(7).lognormal(0.0, 0.1, (3, COUNT))
    assert np.allclose(fit.log_variance(samples), 0.01, rtol=0.1)


# SMALL SIGNAL

def test_small_signal_on_known_currents():
    # exponential in Vgs and linear in Vds, so the finite differences are exact
    vgs = np.linspace(0.0, 0.4, 21)
    slope, modulation, vds, step = 1 / 0.035, 0.4, np.array([0.3, 0.6]), 0.01
    def current(gate, drain):
        return 1e-9 * np.exp(slope * gate) * (1 + modulation * drain)
    currents = np.empty((2, 2, 21, 1))
    for v, drain in enumerate(vds):
        currents[v, 0, :, 0] = current(vgs, drain - step)
        currents[v, 1, :, 0] = current(vgs, drain + step)
    values = fit.small_signal(currents, vgs, step)
    assert np.allclose(values["gm_id"], slope, rtol=1e-9)
    assert np.allclose(values["id"][:, :, 0], current(vgs[None, :], vds[:, None]), rtol=1e-12)
    assert np.allclose(values["gds_id"][:, :, 0], (modulation / (1 + modulation * vds))[:, None], rtol=1e-9)
