# Stochastic look-up tables

`tiledlut` sizes the driver's devices by gm/ID from stochastic look-up tables, after Hillebrand et al., "Reliability-Aware Design Method for CMOS Circuits", Sections III to V. Every table point holds distributions rather than single values, so the spread of each device is known before a circuit is simulated. We use the kit's mismatch draw as the only source of spread, so the paper's time axis (aging) is absent.

There are two device families: lv (sg13_lv, the 1.2 V driver) and hv (sg13_hv, the 3.3 V variant). A family is a short entry of `FAMILIES` in `tiledlut/sweep.py`: its kit devices, lengths, Vds points, Vgs range, model library and table folder. The sweep, the fit, the lookup and the prediction are shared, and every command takes `--family` (default lv).

## Sweep

Each deck holds N separate samples of one device type at one L, width and partition. Every sample has its own ammeter and is made of k parallel instances of W/k, each drawing its own mismatch from the kit's `_mismatch` library section. A deck sweeps |Vgs| at 10 mV below and above each |Vds| point. ID at the point is the mean of the two sweeps, gm/ID is d(ln ID)/dVgs on the Vgs grid, and gds/ID is the drain step over 20 mV.

| item | values |
|---|---|
| devices | sg13_lv_nmos, sg13_lv_pmos (PMOS source at the top rail, magnitudes throughout) |
| conditions | tt_27, ss_m40, ss_105, tt_m40, tt_105, ff_m40, ff_105 |
| L (um) | 0.13, 0.18, 0.26, 0.39, 0.52, 0.78, 1.04 |
| NMOS Vds (V) | 0.25, 0.4, 0.55, 0.8 |
| PMOS abs Vds (V) | 0.2, 0.3, 0.45, 0.7 |
| Vgs (V) | 0 to 1.2 in 20 mV steps, Vbs = 0 |
| samples | 100 per point, seed 11 in every deck |
| widths and partitions | W of 4 and 8 um, each as 1 and as 4 instances |

The hv family differs from lv only in the following:

| item | hv values |
|---|---|
| devices | sg13_hv_nmos, sg13_hv_pmos from `cornerMOShv.lib` (sections `mos_tt_mismatch`, `mos_ss_mismatch`, `mos_ff_mismatch`) |
| NMOS L (um) | 0.45, 0.6, 0.9, 1.35, 2.0 |
| PMOS L (um) | 0.4, 0.6, 0.8, 1.2, 2.0 |
| NMOS Vds (V) | 0.5, 0.8, 1.2, 1.85: output swing bottom, stage-1 loads and the stage-2 driver's gate, diodes, the stage-2 driver at rest (VDD/2, 1.49 to 1.82 V) |
| PMOS abs Vds (V) | 0.45, 0.8, 1.6, 2.4: input pair, output load at the swing top, tails at 2.97 V, the output load at rest and the tails at 3.3 and 3.63 V (up to 2.3 V) |
| Vgs (V) | 0 to 2.0 in 20 mV steps, PMOS source rail at 2.0 V |
| tables and runs | `build/lut/hv/nmos_tt_27.json` and so on, runs under `build/lut/hv/runs/` |

Vgs stops at 2.0 V, where gm/ID is already 0.7 to 1.6, far below any bias of the design; the full 0 to 3.63 V would add about 9 minutes to every CI run (design review H2). The top Vds points go past the stage-2 rest point, because the table reads nothing outside its Vds range. Conditions, samples, seed, widths, partitions and the junction areas are those of lv (the hv PCells draw the same drain and source).

Every deck uses the same seed, so the configs of one point see common random numbers and their differences are fitted with little noise. Junction areas are given on every instance (as = ad = 0.29 um x W). Decks, logs and raw output go under `build/lut/runs/`, each run folder with a `done` marker that holds the hash of its deck, so a repeated sweep only reruns decks whose text changed. A missing, truncated or garbled output file, a non-finite number, a non-positive current or an ngspice error stops the sweep with the file and line.

The kit's model is valid from 0.15 to 10 um per finger. Past that the PMOS current density collapses (at 27 um it is a fifth of its 10 um value, where NMOS rises by a third), so the sweep stays at instances of 1 to 8 um and wider devices are drawn with fingers.

## Fit

At every point and config, gm/ID, ID and gds/ID are each fitted with a normal and a log-normal distribution by maximum likelihood, and the family with the higher likelihood is kept with its two parameters. The 3x3 correlation of the three is taken between their standardised latent normals (ln x for a log-normal family).

The spread model is fitted per point and quantity from the variance of ln x over the four configs. One instance of width w carries area/(w L) + width/w^2 + instance, the last two from the fixed 4 nm dw and 2 nm dl drawn once per instance. A sample of k instances averages them:

    var(ln x) = area/(W L) + width k/W^2 + instance/k

The three non-negative coefficients are fitted in relative error. Only coefficients are stored, one JSON file per device and condition (`build/lut/nmos_tt_27.json`, `build/lut/hv/nmos_tt_27.json`), with arrays indexed [L][Vds][Vgs][config].

| key | contents |
|---|---|
| format | `tiledlut-1` |
| device_family | `lv` or `hv` (a table without it is lv); a table read under another family, device or condition than its file name says is refused |
| length, vds, vgs, configs | the grid, configs as width and instances |
| fit.Q.family, fit.Q.mu, fit.Q.sigma | per point and config, Q one of gm_id, id, gds_id (id in A for the config's width) |
| correlation | 3x3 per point and config, in the order gm_id, id, gds_id |
| spread.Q | area (um^2), width (um^2) and instance terms per point |

## Lookup

A device is read at its own current density (ID/W) or at a target gm/ID, at its |Vds|. The configs are blended in 1/w of the device's finger width, which carries the narrow-width shift of the mean. Along Vgs the position is found on the mean curve (for a gm/ID, on its falling branch above the last rise: at femtoampere currents the model's leakage terms put bumps below the weak-inversion peak, in most hv curves and in lv NMOS at ss_m40, L = 0.13 um, Vds = 0.25 V), across Vds every quantity is linear except gds/ID, which follows a monotone cubic in ln(gds/ID) through the Vds points, and across L the blend is linear in ln L. The spread of the device comes from the spread model at its total W, its L and its number of instances, and its family from the nearest table point.

## Gain prediction

The stage gain gm1/(gds1 + gds2) is drawn with `numpy.random.default_rng(seed)`, where gds2 sums every load device on the output node. The stages are fully differential, so each draw is the mean of two half circuits with their own devices.

Most of the gain's spread comes from the bias current, which moves every device along its mean gm/ID and gds/ID curves. A stage names the mirror chain that sets its current in the design file (`mirror`, from the reference diode on). Each device in the chain adds the variance of its ln ID at fixed Vgs, and the sum is drawn once for both halves. Every device of the stage then follows the table's mean gm/ID and gds/ID to the drawn current, read at 11 currents over +-5 sigma. A mirror device that belongs to the half circuit (the stage-2 load on vbp) holds its Vgs, so it is drawn with its ID and its own mismatch sets the current of its half.

The current also moves the stage's |Vds|. With `rest` the output node rests at the named device's Vgs (o1 at the stage-2 driver's), and with `pair` the input's source is a tail node one Vgs from its gate. Both shifts are read from the same tables.

Each device's gm/ID and gds/ID are drawn from their families with the tabulated correlation, conditioned on the ID it carries, because a current-biased device moves its Vgs and keeps its ID. The mean and sigma are printed in V/V and dB, beside the sigma with every current held at its bias. Drawing gm/ID and gds/ID at fixed Vgs while the current stays at its bias is not offered, because no device of the stages sees that.

## Drawn netlist

A design file may name the folder of its drawn cells (`cells` in `[sizing]`, `cells/hv` in the hv design). The report then compares each device with its instances in `BLOCK.spice` there. A device written as numbered repeated instances (`xldp1` to `xldp9`) counts each of them, and a kit device counts its `m=`. Every L, W, finger count or instance count that differs is listed, and so is a drawn finger wider than the model's 10 um limit. The lv design names no folder.

## Commands

| command | action |
|---|---|
| `make lut` | sweep and fit every condition of both families, into `build/lut/` and `build/lut/hv/` |
| `make lut-spread-check` | the spread model against direct 300-sample runs at widths not in the table (lv) |
| `python -m tiledlut size` | widths for `tiledlut/design.toml`, written to `doc/sizing.md` |
| `python -m tiledlut size --family hv` | widths for `tiledlut/design_hv.toml`, written to `doc/sizing_hv.md` |
| `python -m tiledlut predict --condition tt_27 ss_105` | stage gain distributions of the design |
| `python -m tiledlut intrinsic --family hv` | gds/ID and gm/gds against L from the hv tables |
| `python -m tiledlut spread-check --family hv` | the spread check on the hv tables |

The Makefile fragment is `tiledlut/lut.mk`; each family has its own sweep stamp and fit recipe. `LUT_JOBS` sets the number of parallel ngspice runs (default the cores the process may use, at most 8), one thread each.

## Checks

| check | result |
|---|---|
| `make lut` on 8 cores | 392 decks in about 3 minutes wall, 21 minutes of CPU |
| hv tables alone, 3 jobs on a shared machine | 280 decks in 333 s wall, 802 s of CPU (sweep 789 s, fit 13 s) |
| spread model against direct runs (W = 6, 2 and 16 um in 2, 1 and 4 instances, L = 0.13 and 0.52 um, tt_27) | sigma ratio 0.83 to 1.07 over every quantity and Vds; an area term alone reads PMOS gds/ID spread at L = 0.13 um as zero |
| interpolation against direct sweeps at off-grid Vds (L = 0.52 um, gm/ID 8 to 20) | gm/ID within 2 %, gds/ID within 12 % |
| the same for hv, midway between each pair of Vds points (L = 0.6 um, gm/ID 9 to 22) | gm/ID within 0.2 %, gds/ID within 5 % (PMOS at 0.625 V), 1.1 % elsewhere |
| the old 0.2, 0.5 and 0.8 V grid read at 0.3 V | gds/ID within 15 %, where linear interpolation reads it 1.25 to 1.5 times high |
| first-stage gain at tt, table against a direct nominal ngspice sweep of the sized devices | 27.75 dB against 27.70 dB |
| gm/ID and gds/ID slopes against ln ID of the stage-1 pair and load at tt, table against a direct ngspice sweep | within 0.01 |
| first-stage gain sigma, table against 30 ngspice mismatch samples inside the amplifier (`lutgain` bench) | 0.0178 against 0.0230 dB at tt, within 20 % at ss_cold and ff_cold only |

### First-stage gain of the 3.3 V driver

The hv `lutgain` bench (`benches/lutgain.py --family hv`) ran on the schematic driver at every corner, 30 fixed-seed mismatch samples each, against `tiledlut/design_hv.toml` (`signoff run signoff/adc_driver_hv.toml`, 2026-12-26, with the stage-2 drivers at 52 units of 8 um by 0.5 um).

| corner | table mean (dB) | ngspice mean (dB) | difference (dB) | table sigma (dB) | ngspice sigma (dB) | sigma ratio |
|---|---|---|---|---|---|---|
| tt | 38.70 | 38.85 | 0.15 | 0.0252 | 0.0206 | 0.82 |
| ss_cold | 39.07 | 39.55 | 0.48 | 0.0240 | 0.0203 | 0.85 |
| ss_hot | 38.05 | 37.73 | -0.32 | 0.0268 | 0.0390 | 1.46 |
| ff_cold | 39.16 | 39.23 | 0.07 | 0.0238 | 0.0155 | 0.65 |
| ff_hot | 38.19 | 37.63 | -0.56 | 0.0260 | 0.0209 | 0.80 |

The design file reads the pair at |Vds| 0.53 V and the loads at 0.68 V, the rest levels at tt. The tool does not yet solve the rest point at each corner (ADC driver architecture, section "Prediction of the finished circuit"), which is where the hot corners move most.
