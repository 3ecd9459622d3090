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

Every figure below comes from one `signoff run signoff/adc_driver.toml` on the schematic (transistors with junction areas and estimated wire loads, no layout extracted yet). The worst corner is given. The rows marked pending stand in `signoff/pending`.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| Phase margin, differential loop | 55 deg min | 74.5 deg | ff_hot | loop bench | schematic |
| Phase margin, common-mode loop | 45 deg min | 60.0 deg | ff_hot | loop bench | schematic |
| Closed-loop -3 dB bandwidth | 8 MHz min | 20.7 MHz | ss_hot | ac bench | schematic |
| THD at 100 kHz, 1 Vppd out | -66 dBc max | -75.7 dBc | ss_hot | tran bench | schematic |
| Output noise, 1 kHz to 10 MHz | 250 uVrms max | 212 uVrms | ss_hot | noise bench | schematic |
| Input offset sigma, 30 samples | 3 mV max | 1.11 mV | ss_cold | offset bench | schematic |
| Supply current | 1.8 mA max | 0.884 mA | tt | op bench | schematic |
| Model HD3 minus transistor HD3 | within 3 dB | not built | tt | model bench | pending |
| Gain, typical | 3.9 to 4.1 | 3.933 | tt | tran bench | schematic |
| Gain, resistor spread | 3.6 to 4.4 | 3.73 to 4.12 | ff_cold, ss_hot | tran bench | schematic |
| Output CM minus VDD/2 | within 25 mV | -5.4 mV | ff_hot | op bench | schematic |
| Start-up settling | 10 us max | 0.18 us | ff_cold | startup bench | schematic |
| Open-loop DC gain (stretch) | 66 dB min | 47.9 dB | ff_hot | loop bench | schematic |
| First-stage gain, table against ngspice (stretch) | within 3 dB | see below | tt | lutgain bench | schematic and tables |

No row has been judged on an extracted layout, because the core is not drawn yet. The stretch row for DC gain is out of reach of this topology on sg13_lv, whose NMOS devices give an intrinsic gain of only 25 to 30 at L of 1.04 um.

## Using it

The kit must lie under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), with ngspice 45 and the `signoff` command on the PATH. `signoff` is the project's sign-off tool and this project needs it: only a run whose last line reads SIGNOFF PASS is signed off. Python 3.11 with venv is needed, and the make targets build their own environment under `build/`.

Two commands do all the set-up on a fresh machine:

```
make typical    # builds the tables, runs every bench at tt and prints the table of rows
make test       # builds the tables and runs the tests
```

`bash .ci/run` is what CI runs: the tests, then `signoff run signoff/adc_driver.toml` over every corner, then the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block: bias, stage1, stage2, cmfb, gain_network, and the levels ota_core and adc_driver |
| `benches/` | plain ngspice decks, one for each row |
| `tiledlut/` | the stochastic look-up tables: sweep, fit, predict and size |
| `measure/` | FFT, noise integration and loop gain, run as the benches' posts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | sizing report, design review, design failures |

The design has no logic (no trim, clock or enable), so the check's logic items (a bench around a model, a reset test, the OpenROAD flow and a logic fault) do not apply.
