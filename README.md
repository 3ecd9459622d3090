# Fully differential ADC driver on IHP SG13G2

A fully differential inverting amplifier with a gain of 4 from a 1 kohm-per-side source, driving a 2 pF differential ADC input at half the supply. It runs from 1.08 to 1.32 V over -40 to 105 C on the sg13_lv devices of IHP SG13G2, and its main figure is THD of -66 dBc or better at 1 Vppd out and 100 kHz. The amplifier is a two-stage Miller OTA with continuous-time common-mode feedback. Its devices are sized by gm/ID from stochastic look-up tables, which give each device's spread, and the first stage's gain as a distribution, before the circuit is simulated.

```
                 adc_driver (top cell)
               +------------------------------------------------------+
vs+ --1k-- inp o--Rin 1k---+-- gp --+                   +-- outp -----o outp --+
               |           |        |    ota_core       |             |        |
               |           +<-Rf 8k-|---- outn <--------+             |     2 pF
vs- --1k-- inn o--Rin 1k---+-- gn --+                   +-- outn -----o outn --+
               |           +<-Rf 8k------ outp                        |
               |   gain_network                                       |
10 uA --> iref o--> bias --> vbp --> ota_core                         |
               |                                                      |
      vdd, vss o: wide straps to every block                          |
               +------------------------------------------------------+

 ota_core:  gp,gn --> stage1 --o1p,o1n--> stage2 --> outp,outn
                        ^                              |
                        +--vcmfb-- cmfb <--------------+
```

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone (2026-12-25, 588 s on 8 cores), whose `signoff run signoff/adc_driver.toml` ran every bench at the five locked corners and ended SIGNOFF PASS. In every one of its 331 simulations the netlist that signoff wrote for the core says `ota_core, extracted by Magic` (capacitance extraction of `build/gds/ota_core.gds`). The bias and the gain network are not drawn and stay schematic, with junction areas, which is why signoff's own table marks the rows "on the schematic". The same netlist header was first checked in one `signoff sim signoff/adc_driver.toml op --corner tt`. The worst corner is named, with the typical figure beside it. The two stretch rows that are missed stand in `signoff/pending` with their best figures.

| Row | Limit | At tt | Worst | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| Phase margin, differential loop | 55 deg min | 82.1 deg | 76.2 deg | ff_hot | loop | extracted core |
| Phase margin, common-mode loop | 45 deg min | 69.2 deg | 66.3 deg | ff_hot | loop | extracted core |
| Closed-loop -3 dB bandwidth | 8 MHz min | 28.5 MHz | 19.8 MHz | ss_hot | ac | extracted core |
| THD at 100 kHz, 1 Vppd out | -66 dBc max | -80.7 dBc | -73.7 dBc | ss_hot | tran | extracted core |
| Output noise, 1 kHz to 10 MHz | 250 uVrms max | 176 uVrms | 213 uVrms | ss_hot | noise | extracted core |
| Input offset sigma, 30 samples | 3 mV max | 1.01 mV | 1.07 mV | ss_cold | offset | extracted core |
| Supply current | 1.8 mA max | 0.963 mA | | tt only | op | extracted core |
| Model HD3 minus transistor HD3 | within 3 dB | +1.13 dB | | tt only | model | model and extracted core |
| Gain, typical | 3.9 to 4.1 | 3.933 | | tt only | tran | extracted core |
| Gain, resistor spread | 3.6 to 4.4 | 3.933 | 3.731 | ff_cold | tran | extracted core |
| Output CM minus VDD/2 | within 25 mV | 2.8 mV | 5.4 mV | ss_hot | op | extracted core |
| Start-up settling | 10 us max | 0.17 us | 0.18 us | ff_hot | startup | extracted core |
| Open-loop DC gain (stretch) | 66 dB min | 50.3 dB | 48.3 dB | ff_hot | loop | extracted core |
| First-stage gain, ngspice minus table (stretch) | within 3 dB | -0.25 dB | | tt only, mean of 30 samples | lutgain | extracted core and tables |

Loop gain at 300 kHz, printed by the loop bench in the same run, is 31.6 dB at ss_hot (33.9 dB at tt). The stretch row for DC gain is out of reach of this topology on sg13_lv, whose NMOS devices give an intrinsic gain of about 31 at L of 1.04 um; The design notes (section "Open-loop DC gain against the stretch row") give the analysis, and the design failures ("Open-loop DC gain, three attempts at the stretch row") the three attempts.

The same CI run's `signoff run signoff/ota_core.toml` ended SIGNOFF PASS: DRC clean, LVS matched, capacitance extracted, area 13355 um2 (161.1 um by 82.9 um), and the core's own row, its open-loop unity-gain frequency into 2 pF alone, read 140.8 MHz at tt, 181.5 MHz at ss_cold and 106.3 MHz at ff_hot against 80 MHz (open-loop gain 55.2, 55.8 and 54.1 dB), on the extracted core. Planted fault F3 failed LVS there. In the driver's run F1 failed output_cm, with the output CM at a rail at every corner (-638 mV to +635 mV from half the supply), and F2 failed pm_dm (53.3 deg at ff_cold).

The stochastic tables predict a first-stage gain of 27.46 dB at tt (sizing report, "Gain of stage1"), and ngspice reads 27.21 dB on average over 30 mismatch samples inside the whole amplifier. `make lut` built all 14 tables (sg13_lv NMOS and PMOS at seven process and temperature conditions, 100 mismatch samples a point) in 3 min 4 s of wall time on 8 cores, using 1274 s of CPU (user plus system), while other simulations shared the machine.

The datasheet (`doc/datasheet.md`) gives every row with its minimum, typical and maximum over the corners and the main curves. The drawn core, from `layout/plot_layout.py`:

![The OTA core as drawn by layout/ota_core.py](doc/layout.png)

## Using it

The kit must lie under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), with ngspice 45, OpenVAF and the `signoff` command on the PATH. `signoff` is the project's sign-off tool and this project needs it: only a run whose last line reads SIGNOFF PASS is signed off. Python 3.11 with venv is needed, and the make targets build their own environment under `build/`.

Two commands do all the set-up on a fresh machine:

```
make typical    # builds the tables and the layout, runs every bench at tt on the extracted core and prints the table of rows
make test       # builds the tables and runs the tests
```

`bash .ci/run` is what CI runs: the tables, the layout, the model, the tests, `layout/kit_rules.py` on the drawn core, then `signoff run` on every configuration in `signoff/` (the driver over every corner with its faults F1 and F2, the core with its DRC, LVS, extraction, row and fault F3), then the pending list. On a clean clone with 8 cores it took 588 s in all, of which the driver's spec check was 373 s, and both configurations ended SIGNOFF PASS.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block: bias, stage1, stage2, cmfb, gain_network, and the levels ota_core and adc_driver; `top/adc_driver.spice`, the top's LVS schematic, which includes the blocks; `adc_driver.sym`, the xschem symbol |
| `layout/` | `bias.py`, `gain_network.py` and `ota_core.py`, which draw the blocks from the kit's PCells, and `adc_driver.py`, which places and wires them and writes the LEF abstract (`make layout`, to `build/gds/` and `build/lef/adc_driver.lef`); `primitives.py`, the drawing primitives that they share; `kit_rules.py`, our own measurement of LU.b and the wide-metal spacing rules; `plot_layout.py`, which draws `doc/layout.png` and `doc/adc_driver_layout.png` |
| `simulate/` | the one corner table reader (from the limits file, with the four crossings) and the one ngspice runner that our scripts use |
| `benches/` | plain ngspice decks, one for each row |
| `tiledlut/` | the stochastic look-up tables: sweep, fit, predict and size |
| `model/` | the Verilog-A model (`make model` compiles it with OpenVAF), its fit and model bench, and the dynamic-range sweep |
| `measure/` | FFT, noise integration and loop gain, run as the benches' posts |
| `signoff/` | the driver's configuration, one for each drawn block (ota_core, bias, gain_network) and one for the placed top (adc_driver_top), the locked limits and the pending list |
| `tests/` | the tests, their cases in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `doc/` | datasheet, sizing report (generated), design notes and changes to the plan, design review, design failures, and the datasheet's plots with their generators |

The design has no logic (no trim, clock or enable), so the check's logic items (a bench around a model, a reset test, the OpenROAD flow and a logic fault) do not apply.

## Design checks without rows

| Command | What it runs |
|---|---|
| `make stage2-hd3` | stage 2 open loop into its real load, 0.25 V peak a side at 100 kHz, at the five locked corners |
| `make headroom` | abs(Vds) - Vdsat of every device of the amplifier at rest, at the five locked corners and the four crossings; flags any under 100 mV |
| `make crossings` | the shortest bench of each block at the four crossings (ff hot at 1.08 V, ss cold at 1.32 V, ss with bcs passives, ff with wcs passives), against the rows; outside CI, results in the design notes, section "Crossings" |
| `make layout` | draws the three blocks and the top to `build/gds/`, and the top's LEF to `build/lef/adc_driver.lef` |
| `python -m tiledlut intrinsic` | gds/ID and gm/gds against length from the tables |
| `make lut-spread-check` | the tables' predicted spread against direct mismatch runs at widths the tables do not hold |
| `make sizing` | regenerates `doc/sizing.md` from `tiledlut/design.toml` |
| `make plots` | runs the ac, loop, tran and offset benches on the extracted core at the corners the datasheet shows, and draws its curves |
| `make dynamic-range` | fits the model at tt and ss_hot, sweeps it from 10 mVppd to 2.5 Vppd with transistor points at 0.1, 1 and 2 Vppd, and draws `doc/dynamic_range.png` |
