import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .fit import FAMILIES, FORMAT, QUANTITIES, spread_variance
from .sweep import DEFAULT_FAMILY, FAMILIES as DEVICE_FAMILIES, SweepError, family_spec


# The kit's model is valid from 0.15 to 10 um per finger. Past that the PMOS current
# density falls steeply (a fifth of its 10 um value at 27 um), so wider devices take fingers.
MAX_FINGER = 10.0


class TableError(RuntimeError):
    pass


@dataclass
class Distribution:
    family: str
    mu: float
    sigma: float

    @classmethod
    def from_moments(cls, family, mean, relative_sd):
        if family == "lognormal":
            sigma = float(np.sqrt(np.log1p(relative_sd**2)))
            return cls(family, float(np.log(mean) - 0.5 * sigma**2), sigma)
        return cls(family, float(mean), float(abs(mean) * relative_sd))

    def mean(self):
        if self.family == "lognormal":
            return float(np.exp(self.mu + 0.5 * self.sigma**2))
        return self.mu

    def std(self):
        if self.family == "lognormal":
            return self.mean() * float(np.sqrt(np.expm1(self.sigma**2)))
        return self.sigma

    def from_latent(self, z):
        if self.family == "lognormal":
            return np.exp(self.mu + self.sigma * z)
        return self.mu + self.sigma * z


@dataclass
class Point:
    """Table statistics at one operating point, before scaling to a device."""
    length: float
    vds: float
    vgs: float
    density: float  # mean ID/W in A/um
    mean: dict
    family: dict
    spread: dict  # area, width and instance coefficients per quantity
    correlation: np.ndarray

    def device(self, width, instances):
        stats = {}
        for name in QUANTITIES:
            mean = self.density * width if name == "id" else self.mean[name]
            variance = float(spread_variance(self.spread[name], width, instances, self.length))
            stats[name] = Distribution.from_moments(self.family[name], mean, np.sqrt(variance))
        return Device(self, width, instances, stats)


@dataclass
class Device:
    point: Point
    width: float
    instances: int
    stats: dict

    def __getitem__(self, name):
        return self.stats[name]


# LOADING

def _array(data, key, path, shape, dtype=float):
    try:
        value = np.asarray(data, dtype=dtype)
    except (TypeError, ValueError):
        raise TableError(f"{path}: '{key}' is not a numeric array") from None
    if value.shape != shape:
        raise TableError(f"{path}: '{key}' has shape {value.shape}, expected {shape}")
    if dtype is float and not np.all(np.isfinite(value)):
        raise TableError(f"{path}: '{key}' holds a non-finite value")
    return value


def _increasing(values, key, path):
    if not isinstance(values, (list, np.ndarray)):
        raise TableError(f"{path}: '{key}' is not a list")
    values = _array(values, key, path, (len(values),))
    if values.size < 1 or np.any(np.diff(values) <= 0):
        raise TableError(f"{path}: '{key}' must be a strictly increasing list")
    return values


class Table:
    def __init__(self, data, path="<table>"):
        self.path = str(path)
        try:
            self._load(data)
        except KeyError as error:
            raise TableError(f"{self.path}: missing key {error}") from None
        except (TypeError, AttributeError, ValueError):
            raise TableError(f"{self.path}: table structure is not as written by tiledlut.fit") from None

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table file is missing (run 'make lut')")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: not valid JSON ({error})") from None
        return cls(data, path)

    def _load(self, data):
        path = self.path
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise TableError(f"{path}: not a {FORMAT} table")
        if list(data["quantities"]) != list(QUANTITIES):
            raise TableError(f"{path}: quantities {data['quantities']}, expected {list(QUANTITIES)}")

        # Tables written before the hv family hold no device_family, and they are lv.
        self.family = data.get("device_family", DEFAULT_FAMILY)
        if self.family not in DEVICE_FAMILIES:
            raise TableError(f"{path}: unknown device family '{self.family}'")
        self.device_type = data["device"]
        self.condition = data["condition"]
        self.lengths = _increasing(data["length"], "length", path)
        self.vds = _increasing(data["vds"], "vds", path)
        self.vgs = _increasing(data["vgs"], "vgs", path)
        configs = data["configs"]
        self.widths = np.array([float(config["width"]) for config in configs])
        self.instances = np.array([int(config["instances"]) for config in configs])
        if len(configs) < 1 or np.any(self.widths <= 0) or np.any(self.instances < 1):
            raise TableError(f"{path}: bad width or instance count in 'configs'")

        shape = (len(self.lengths), len(self.vds), len(self.vgs), len(configs))
        self.lognormal, self.mean, self.relative_sd = {}, {}, {}
        for name in QUANTITIES:
            fit = data["fit"][name]
            family = _array(fit["family"], f"fit.{name}.family", path, shape, dtype=object)
            unknown = set(family.ravel()) - set(FAMILIES)
            if unknown:
                raise TableError(f"{path}: 'fit.{name}.family' holds unknown family {sorted(map(str, unknown))}")
            lognormal = family == "lognormal"
            mu = _array(fit["mu"], f"fit.{name}.mu", path, shape)
            sigma = _array(fit["sigma"], f"fit.{name}.sigma", path, shape)
            if np.any(sigma <= 0):
                raise TableError(f"{path}: 'fit.{name}.sigma' must be positive")
            mean = np.where(lognormal, np.exp(mu + 0.5 * sigma**2), mu)
            sd = np.where(lognormal, mean * np.sqrt(np.expm1(sigma**2)), sigma)
            self.lognormal[name] = lognormal.astype(bool)
            self.mean[name] = mean
            self.relative_sd[name] = sd / np.abs(mean)

        self.correlation = _array(data["correlation"], "correlation", path, shape + (3, 3))
        if (np.any(np.abs(self.correlation) > 1 + 1e-9)
                or np.any(np.abs(np.diagonal(self.correlation, axis1=-2, axis2=-1) - 1) > 1e-6)
                or np.any(np.abs(self.correlation - np.swapaxes(self.correlation, -1, -2)) > 1e-6)):
            raise TableError(f"{path}: 'correlation' is not a set of correlation matrices")

        self.spread = {}
        for name in QUANTITIES:
            spread = _array(data["spread"][name], f"spread.{name}", path, shape[:3] + (3,))
            if np.any(spread < 0):
                raise TableError(f"{path}: 'spread.{name}' holds a negative variance term")
            self.spread[name] = spread

        self.density = self.mean["id"] / self.widths

    # LOOKUP

    def _config_weights(self, finger_width):
        """Blend of the sweep configs in 1/w, where w is the width of one finger.

        The sweep devices have one finger each, so a config's finger is its instance.
        """
        per_instance = self.widths / self.instances
        unique = np.unique(per_instance)
        x = np.clip(1.0 / finger_width, 1.0 / unique.max(), 1.0 / unique.min())
        order = np.argsort(1.0 / unique)
        grid = (1.0 / unique)[order]
        weights_unique = np.zeros(len(unique))
        if len(unique) == 1:
            weights_unique[0] = 1.0
        else:
            upper = int(np.clip(np.searchsorted(grid, x), 1, len(grid) - 1))
            t = (x - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
            weights_unique[order[upper - 1]] += 1 - t
            weights_unique[order[upper]] += t
        weights = np.zeros(len(per_instance))
        for u, value in enumerate(unique):
            members = np.isclose(per_instance, value)
            weights[members] = weights_unique[u] / members.sum()
        return weights

    @staticmethod
    def _bracket(grid, value, what, path, log=False):
        if value < grid[0] * (1 - 1e-9) or value > grid[-1] * (1 + 1e-9):
            raise TableError(f"{path}: {what} {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
        if len(grid) == 1:
            return 0, 0, 0.0
        axis = np.log(grid) if log else grid
        target = np.log(value) if log else value
        upper = int(np.clip(np.searchsorted(axis, target), 1, len(grid) - 1))
        t = float(np.clip((target - axis[upper - 1]) / (axis[upper] - axis[upper - 1]), 0, 1))
        return upper - 1, upper, t

    def _vgs_index(self, curve_density, curve_gm_id, density, gm_id, where):
        if density is not None:
            # Junction leakage can hold the current flat near Vgs = 0 (PMOS, cold, high
            # Vds), so only the rising part above the last flat point is read.
            log_density = np.log(curve_density)
            flat = np.flatnonzero(np.diff(log_density) <= 0)
            start = int(flat[-1]) + 1 if flat.size else 0
            if len(log_density) - start < len(log_density) // 2:
                raise TableError(f"{self.path}: mean current not increasing with Vgs at {where}")
            rising = log_density[start:]
            target = np.log(density)
            if target < rising[0] or target > rising[-1]:
                raise TableError(f"{self.path}: current density {density:.3g} A/um is outside the "
                                 f"table at {where} ({np.exp(rising[0]):.3g} to {curve_density[-1]:.3g})")
            return start + float(np.interp(target, rising, np.arange(len(rising))))

        # gm/ID falls with Vgs above its weak-inversion peak. At femtoampere currents the
        # model's leakage terms can put a higher bump below that peak (hv, and lv NMOS at
        # ss_m40, L = 0.13 um, Vds = 0.25 V), so the falling branch starts at the last rise.
        rises = np.flatnonzero(np.diff(curve_gm_id) >= 0)
        start = int(rises[-1]) + 1 if rises.size else 0
        falling = curve_gm_id[start:]
        if len(falling) < len(curve_gm_id) // 2:
            raise TableError(f"{self.path}: mean gm/ID not falling with Vgs at {where}")
        if gm_id > falling[0] or gm_id < falling[-1]:
            raise TableError(f"{self.path}: gm/ID {gm_id:g} is outside the table at {where} "
                             f"({falling[-1]:.3g} to {falling[0]:.3g})")
        return start + float(np.interp(-gm_id, -falling, np.arange(len(falling))))

    def _at_density(self, curves, correlation, li, vi, density, gm_id, dominant):
        where = f"L {self.lengths[li]:g} um, Vds {self.vds[vi]:g} V"
        position = self._vgs_index(curves["density"][li, vi], curves["gm_id"][li, vi], density, gm_id, where)
        low = int(np.floor(position))
        high = min(low + 1, len(self.vgs) - 1)
        t = position - low
        if curves["gds_id"][li, vi, low] <= 0 or curves["gds_id"][li, vi, high] <= 0:
            raise TableError(f"{self.path}: gds/ID not positive at {where}")

        def at(array, log=False):
            pair = np.log(array[li, vi, [low, high]]) if log else array[li, vi, [low, high]]
            value = (1 - t) * pair[0] + t * pair[1]
            return np.exp(value) if log else value

        nearest = low if t < 0.5 else high
        return {
            "vgs": (1 - t) * self.vgs[low] + t * self.vgs[high],
            "density": at(curves["density"], log=True),
            "gm_id": at(curves["gm_id"]),
            "gds_id": at(curves["gds_id"], log=True),
            "correlation": at(correlation),
            "spread": {name: at(self.spread[name]) for name in QUANTITIES},
            "family": {name: "lognormal" if self.lognormal[name][li, vi, nearest, dominant] else "normal"
                       for name in QUANTITIES},
        }

    def _across_vds(self, rows, vds, v0, v1, tv):
        """Linear across Vds, except gds/ID: a monotone cubic in log, through every Vds point."""
        mix = lambda a, b: (1 - tv) * a + tv * b
        present = [index for index, row in enumerate(rows) if row is not None]
        log_gds = np.log([rows[index]["gds_id"] for index in present])
        if len(present) > 2:
            gds_id = float(np.exp(PchipInterpolator(self.vds[present], log_gds)(vds)))
        else:
            gds_id = float(np.exp(mix(np.log(rows[v0]["gds_id"]), np.log(rows[v1]["gds_id"]))))
        return {
            "vgs": mix(rows[v0]["vgs"], rows[v1]["vgs"]),
            "density": np.exp(mix(np.log(rows[v0]["density"]), np.log(rows[v1]["density"]))),
            "gm_id": mix(rows[v0]["gm_id"], rows[v1]["gm_id"]),
            "gds_id": gds_id,
            "correlation": mix(rows[v0]["correlation"], rows[v1]["correlation"]),
            "spread": {name: mix(rows[v0]["spread"][name], rows[v1]["spread"][name]) for name in QUANTITIES},
            "family": rows[v0 if tv < 0.5 else v1]["family"],
        }

    def point(self, length, vds, density=None, gm_id=None, finger_width=4.0):
        """Statistics at a current density (A/um) or a mean gm/ID, at Vds, for one instance width."""
        if (density is None) == (gm_id is None):
            raise ValueError("give exactly one of density and gm_id")
        weights = self._config_weights(finger_width)
        dominant = int(np.argmax(weights))

        blend = lambda array: np.tensordot(array, weights, axes=([3], [0]))
        curves = {
            "density": blend(self.density),
            "gm_id": blend(self.mean["gm_id"]),
            "gds_id": blend(self.mean["gds_id"]),
        }
        correlation = np.einsum("lvgcij,c->lvgij", self.correlation, weights)

        l0, l1, tl = self._bracket(self.lengths, length, "L", self.path, log=True)
        v0, v1, tv = self._bracket(self.vds, vds, "Vds", self.path)
        at_length = {}
        for li in {l0, l1}:
            # A Vds point away from the query may not reach the density (a triode row at
            # high current); it only drops out of the cubic.
            rows = []
            for vi in range(len(self.vds)):
                try:
                    rows.append(self._at_density(curves, correlation, li, vi, density, gm_id, dominant))
                except TableError:
                    if vi in (v0, v1):
                        raise
                    rows.append(None)
            at_length[li] = self._across_vds(rows, vds, v0, v1, tv)

        first, second = at_length[l0], at_length[l1]
        mix = lambda a, b: (1 - tl) * a + tl * b
        log_mix = lambda a, b: float(np.exp(mix(np.log(a), np.log(b))))
        return Point(
            length=float(length),
            vds=float(vds),
            vgs=float(mix(first["vgs"], second["vgs"])),
            density=log_mix(first["density"], second["density"]),
            mean={"gm_id": float(mix(first["gm_id"], second["gm_id"])),
                  "gds_id": log_mix(first["gds_id"], second["gds_id"])},
            family=(first if tl < 0.5 else second)["family"],
            spread={name: mix(first["spread"][name], second["spread"][name]) for name in QUANTITIES},
            correlation=mix(first["correlation"], second["correlation"]),
        )

    def device(self, length, width, instances, vds, current, fingers=1):
        """A device of total width W in k instances of ng fingers, biased at its own current."""
        finger = width / instances / fingers
        if finger > MAX_FINGER:
            raise TableError(f"finger width {finger:.3g} um is beyond the model's {MAX_FINGER:g} um limit, "
                             "use more fingers or instances")
        point = self.point(length, vds, density=current / width, finger_width=finger)
        return point.device(width, instances)

    def size(self, length, gm_id, current, vds, instances, grid=0.01, fingers=None, max_finger=8.0):
        """Width of one instance (um, all its fingers) and its finger count for a mean gm/ID at the current.

        Without a finger count, the smallest one that keeps each finger within max_finger is used.
        """
        finger = 4.0
        for _ in range(8):
            point = self.point(length, vds, gm_id=gm_id, finger_width=finger)
            width = current / point.density / instances
            count = fingers or max(1, math.ceil(width / max_finger - 1e-9))
            converged = abs(width / count - finger) < 1e-3 * finger
            finger = width / count
            if converged:
                break
        finger = max(grid, round(finger / grid) * grid)
        if finger > MAX_FINGER:
            raise TableError(f"finger width {finger:.3g} um is beyond the model's {MAX_FINGER:g} um limit")
        return finger * count, count


def load(device, condition, lut_dir=None, family=DEFAULT_FAMILY):
    """The table of one device type and condition, from the family's folder unless lut_dir is given."""
    try:
        spec = family_spec(family)
    except SweepError as error:
        raise TableError(str(error)) from None
    path = Path(lut_dir or spec.lut_dir) / f"{device}_{condition}.json"
    table = Table.load(path)
    if (table.family, table.device_type, table.condition) != (family, device, condition):
        raise TableError(f"{path}: holds the {table.family} {table.device_type} {table.condition} table, "
                         f"expected {family} {device} {condition}")
    return table
