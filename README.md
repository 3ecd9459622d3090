# Fully differential ADC driver on IHP SG13G2

A fully differential inverting amplifier with a gain of 4 from a 1 kohm-per-side source, driving a 2 pF differential ADC input at half the supply. It runs from 1.08 to 1.32 V over -40 to 105 C on the sg13_lv devices of IHP SG13G2, and its main figure is THD of -66 dBc or better at 1 Vppd out and 100 kHz. The amplifier is a two-stage Miller OTA with continuous-time common-mode feedback. Its devices are sized by gm/ID from stochastic look-up tables, which give each device's spread, and the first stage's gain as a distribution, before the circuit is simulated.

```
 vs+ --1k--> inp --Rin 1k--+--> gp --+                    +--> outp --+
                           |         |   ota_core         |           |
                           +<-Rf 8k--|-- outn <-----------+           = 2 pF
 vs- --1k--> inn --Rin 1k--+--> gn --+                    +--> outn --+
                           +<-Rf 8k--------- outp
 iref 10 uA --> bias --> vbp

 ota_core:  gp,gn --> stage1 --o1p,o1n--> stage2 --> outp,outn
                        ^                              |
                        +--vcmfb-- cmfb <--------------+
```

## Results

Every figure below comes from one `signoff run signoff/adc_driver.toml` on the schematic (transistors with junction areas and estimated wire loads, no layout extracted yet), at the five locked corners. The worst corner is named, and the typical figure is given beside it. The rows marked pending stand in `signoff/pending`.

| Row | Limit | At tt | Worst | Worst corner | Run | Source |
|---|---|---|---|---|---|---|
| Phase margin, differential loop | 55 deg min | 80.3 deg | 74.5 deg | ff_hot | loop bench | schematic |
| Phase margin, common-mode loop | 45 deg min | 65.6 deg | 60.3 deg | ff_hot | loop bench | schematic |
| Closed-loop -3 dB bandwidth | 8 MHz min | 29.0 MHz | 20.0 MHz | ss_hot | ac bench | schematic |
| THD at 100 kHz, 1 Vppd out | -66 dBc max | -81.5 dBc | -76.0 dBc | ss_hot | tran bench | schematic |
| Output noise, 1 kHz to 10 MHz | 250 uVrms max | 176 uVrms | 213 uVrms | ss_hot | noise bench | schematic |
| Input offset sigma, 30 samples | 3 mV max | 1.05 mV | 1.14 mV | ss_cold | offset bench | schematic |
| Supply current | 1.8 mA max | 0.826 mA | | tt only | op bench | schematic |
| Model HD3 minus transistor HD3 | within 3 dB | not built | | tt only | model bench | pending |
| Gain, typical | 3.9 to 4.1 | 3.932 | | tt only | tran bench | schematic |
| Gain, resistor spread | 3.6 to 4.4 | 3.932 | 3.730 | ff_cold | tran bench | schematic |
| Output CM minus VDD/2 | within 25 mV | -4.6 mV | -5.7 mV | ff_hot | op bench | schematic |
| Start-up settling | 10 us max | 0.18 us | 0.18 us | ff_cold | startup bench | schematic |
| Open-loop DC gain (stretch) | 66 dB min | 50.2 dB | 47.8 dB | ff_hot | loop bench | schematic |
| First-stage gain, ngspice minus table (stretch) | within 3 dB | -0.24 dB | | tt only, mean of 30 samples | lutgain bench | schematic and tables |

No row has been judged on an extracted layout, because the core is not drawn yet. The stretch row for DC gain is out of reach of this topology on sg13_lv, whose NMOS devices give an intrinsic gain of only 25 to 30 even at L of 1.04 um, so the two stages give about 27.5 and 23 dB.

The stochastic tables predict a first-stage gain of 27.46 dB at tt (`doc/sizing.md`), and ngspice reads 27.21 dB on average over 30 mismatch samples inside the whole amplifier. `make lut` built all 14 tables (sg13_lv NMOS and PMOS at seven process and temperature conditions, 100 mismatch samples a point) in 3 min 4 s of wall time on 8 cores, using 1274 s of CPU (user plus system), while other simulations shared the machine.

## Using it

The kit must lie under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), with ngspice 45 and the `signoff` command on the PATH. `signoff` is the project's sign-off tool and this project needs it: only a run whose last line reads SIGNOFF PASS is signed off. Python 3.11 with venv is needed, and the make targets build their own environment under `build/`.

Two commands do all the set-up on a fresh machine:

```
make typical    # builds the tables, runs every bench at tt and prints the table of rows
make test       # builds the tables and runs the tests
```

`bash .ci/run` is what CI runs: the tables, the tests, then `signoff run signoff/adc_driver.toml` over every corner, then the pending list. On a clean clone with 8 cores it took 278 s in all, of which the spec check was 61 s, and it ended SIGNOFF OPEN, with the model row open.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block: bias, stage1, stage2, cmfb, gain_network, and the levels ota_core and adc_driver |
| `benches/` | plain ngspice decks, one for each row |
| `tiledlut/` | the stochastic look-up tables: sweep, fit, predict and size |
| `measure/` | FFT, noise integration and loop gain, run as the benches' posts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | sizing report (generated), design notes and changes to the plan, design review, design failures |

The design has no logic (no trim, clock or enable), so the check's logic items (a bench around a model, a reset test, the OpenROAD flow and a logic fault) do not apply.

## Design checks without rows

| Command | What it runs |
|---|---|
| `make stage2-hd3` | stage 2 open loop into its real load, 0.25 V peak a side at 100 kHz, at tt, ss_cold and ss_hot |
| `make headroom` | abs(Vds) - Vdsat of every device of the amplifier at rest, at tt, ss_cold and ff_hot |
| `make lut-spread-check` | the tables' predicted spread against direct mismatch runs at widths the tables do not hold |
| `make sizing` | regenerates `doc/sizing.md` from `tiledlut/design.toml` |
