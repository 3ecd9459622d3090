# Fully differential ADC driver on IHP SG13G2

A fully differential amplifier with a gain of +4 from the source, (outp - outn) = 4 (inp - inn), closed by an inverting resistor network, from a 1 kohm-per-side source, driving a 2 pF differential ADC input at half the supply, in two variants on IHP SG13G2 that share their pins, their gain network and their level above. The 1.2 V driver runs from 1.08 to 1.32 V on the sg13_lv devices and is drawn. The 3.3 V driver runs from 2.97 to 3.63 V on the sg13_hv devices and adds a THD row at 4 Vppd. Its bias and core are drawn, and its placed top is later work. Both hold from -40 to 105 C, and the main figure of both is THD of -66 dBc or better at 1 Vppd out and 100 kHz. The amplifier is a two-stage Miller OTA with continuous-time common-mode feedback. Its devices are sized by gm/ID from stochastic look-up tables, which give each device's spread, and the first stage's gain as a distribution, before the circuit is simulated.

| Variant | Supply | Devices | Blocks | Configuration |
|---|---|---|---|---|
| 1.2 V | 1.08 to 1.32 V | sg13_lv | `cells/` (drawn in `layout/`) | `signoff/adc_driver.toml` |
| 3.3 V | 2.97 to 3.63 V | sg13_hv | `cells/hv/`, with `cells/gain_network.spice` (bias and core drawn in `layout/`, the network's GDS shared) | `signoff/adc_driver_hv.toml` |

The two variants are two libraries with the same cell names (adc_driver, ota_core, bias, gain_network), so a die that carries both must rename one of them on import.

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
               |                      ota_core (cmfb) <---------------o vocm (open: VDD/2)
   CMOS --> pd o--> bias, ota_core: power-down                        |
               |                                                      |
      vdd, vss o: wide straps to every block                          |
               +------------------------------------------------------+

 ota_core:  gp,gn --> stage1 --o1p,o1n--> stage2 --> outp,outn
                        ^                              |
                        +--vcmfb-- cmfb <--------------+
```

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of 3d39595 (2026-12-26, 1331 s and 9972 s of CPU on 8 cores), which ran `signoff run` on all eight configurations in `signoff/`; each ended SIGNOFF PASS. The commits after 3d39595 change only this README, the design notes, the design failures and the pending list. In the driver's run (`signoff/adc_driver.toml`), every bench ran at the five locked corners on the three drawn blocks, with vocm open and pd tied low in the benches of the locked rows: in every one of its 426 simulations the cells file that signoff wrote holds `bias, extracted by Magic`, `ota_core, extracted by Magic` and `gain_network, extracted by Magic` (capacitance extraction of the three GDS files), and the run's output has no "Schematic of" and no row marked "on the schematic". The worst corner is named, with the typical figure beside it. The stretch rows that are missed stand in `signoff/pending` with their best figures. The rest, THD, matching, start-up and model benches were shortened for CI time, and every lv figure below is the one that the longer benches gave, to the printed digit (design notes, "Bench run lengths").

| Row | Limit | At tt | Worst | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| Phase margin, differential loop | 55 deg min | 81.6 deg | 75.6 deg | ff_hot | loop | three extractions |
| Phase margin, common-mode loop | 45 deg min | 69.5 deg | 66.3 deg | ff_hot | loop | three extractions |
| Closed-loop -3 dB bandwidth | 8 MHz min | 29.9 MHz | 20.7 MHz | ss_hot | ac | three extractions |
| THD at 100 kHz, 1 Vppd out | -66 dBc max | -80.6 dBc | -73.3 dBc | ss_hot | tran | three extractions |
| Output noise, 1 kHz to 10 MHz | 250 uVrms max | 176 uVrms | 212 uVrms | ss_hot | noise | three extractions |
| Input offset sigma, 30 samples | 3 mV max | 1.09 mV | 1.14 mV | ss_cold | offset | three extractions |
| Supply current | 1.8 mA max | 1.007 mA | | tt only | op | three extractions |
| Model HD3 minus transistor HD3 | within 3 dB | +1.07 dB | | tt only | model | model and three extractions |
| Gain, typical | 3.9 to 4.1 | 3.934 | | tt only | tran | three extractions |
| Gain, resistor spread | 3.6 to 4.4 | 3.934 | 3.745 | ff_hot | tran | three extractions |
| Output CM minus VDD/2 | within 25 mV | 2.5 mV | 5.0 mV | ss_hot | op | three extractions |
| Start-up settling | 10 us max | 0.17 us | 0.18 us | ff_cold | startup | three extractions |
| CMRR at 10 kHz, referred to the gain of 4, every one of 30 samples | 50 dB min | | 54.8 dB | tt, sample 25 (greatest 89.9 dB) | cmrr | three extractions |
| PSRR at 100 kHz, referred to the gain of 4, every one of 30 samples | 50 dB min | | 61.0 dB | tt, sample 27 (greatest 95.9 dB) | psrr | three extractions |
| Output CM minus a driven vocm, at 0.54 V and VDD - 0.54 V | within 25 mV | 4.0 mV (0.54 V), 1.8 mV (0.66 V) | 5.6 mV | ss_hot, 0.54 V | vocm | three extractions |
| THD at 100 kHz, 1 Vppd, vocm at 0.54 V and VDD - 0.54 V | -66 dBc max | -80.7 dBc (0.54 V), -79.1 dBc (0.66 V) | -73.3 dBc | ss_hot, 0.54 V | vocm_thd | three extractions |
| Supply current in power-down, reference mirror included, typical | 1 uA max | 0.0047 uA | | tt only | pd_current | three extractions |
| Supply current in power-down, reference mirror included | 20 uA max | 0.0047 uA | 0.64 uA | ff_hot | pd_current | three extractions |
| Wake, the later of two, to within 122 uV of 0.4 V out | 5 us max | 0.21 us | 0.25 us | ss_hot | wake | three extractions |
| Settling of a -0.4 V to +0.4 V step to within 122 uV | 100 ns max | 52.7 ns | 74.0 ns | ss_hot | settle | three extractions |
| Open-loop DC gain (stretch) | 66 dB min | 50.4 dB | 48.4 dB | ff_hot | loop | three extractions |
| First-stage gain, ngspice minus table (stretch) | within 3 dB | -0.29 dB | | tt only, mean of 30 samples | lutgain | three extractions and tables |
| First-stage gain, ngspice minus table, every corner (stretch) | within 1 dB | -0.29 dB | -1.02 dB, missed | ff_hot, mean of 30 samples | lutgain | three extractions and tables |

The vocm rows run at both ends of the range at every corner; at 1.08 V (ss_cold and ss_hot) both ends are VDD/2. Loop gain at 300 kHz is printed by the loop bench in the same run. The stretch row for DC gain is out of reach of this topology on sg13_lv, whose NMOS devices give an intrinsic gain of about 31 at L of 1.04 um; the design notes (section "Open-loop DC gain against the stretch row") give the analysis, and the design failures ("Open-loop DC gain, three attempts at the stretch row") the three attempts. The first-stage gain's mean error at ff_hot moved from -0.996 dB to -1.022 dB when the bias and the network were drawn; it is pending with no attempt yet (design notes, "Spread of the table prediction").

### The 3.3 V driver

In the same CI run `signoff run signoff/adc_driver_hv.toml` ended SIGNOFF PASS. Every bench ran at the five hv corners (tt at 3.3 V and 27 C, ss at 2.97 V and ff at 3.63 V, each at -40 and 105 C) on the three drawn blocks, with vocm open and pd tied low in the benches of the locked rows: in every one of its 431 simulations the cells file that signoff wrote holds `bias, extracted by Magic`, `ota_core, extracted by Magic` and `gain_network, extracted by Magic` (the hv bias and core from `build/gds/hv/`, and the network's GDS shared with the 1.2 V driver), and the run's output has no "Schematic of" and no row marked "on the schematic". `simulate/device_check.py` found no sg13_lv device in any of the 286 runs of the hv driver, core and bias.

| Row | Limit | At tt | Worst | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| Phase margin, differential loop | 55 deg min | 90.2 deg | 82.9 deg | ff_cold | loop | three extractions |
| Phase margin, common-mode loop | 45 deg min | 67.5 deg | 63.5 deg | ff_cold | loop | three extractions |
| Closed-loop -3 dB bandwidth | 8 MHz min | 32.8 MHz | 21.3 MHz | ss_hot | ac | three extractions |
| THD at 100 kHz, 1 Vppd out | -66 dBc max | -122.0 dBc | -114.9 dBc | ff_hot | tran | three extractions |
| THD at 100 kHz, 4 Vppd out, vocm open | -66 dBc max | -95.9 dBc | -89.2 dBc | ff_hot | tran_4vppd | three extractions |
| Output noise, 1 kHz to 10 MHz | 250 uVrms max | 152 uVrms | 186 uVrms | ss_hot | noise | three extractions |
| Input offset sigma, 30 samples | 3 mV max | 1.30 mV | 1.32 mV | ff_hot | offset | three extractions |
| Supply current | 1.8 mA max | 1.375 mA | | tt only | op | three extractions |
| Model HD3 minus transistor HD3 | within 3 dB | +0.47 dB | | tt only | model | model and three extractions |
| Gain, typical | 3.9 to 4.1 | 3.992 | | tt only | tran | three extractions |
| Gain, resistor spread | 3.6 to 4.4 | 3.992 | 3.790 | ff_cold | tran | three extractions |
| Output CM minus VDD/2 | within 25 mV | -4.9 mV | -7.1 mV | ff_hot | op | three extractions |
| Start-up settling | 10 us max | 0.23 us | 0.23 us | ff_hot | startup | three extractions |
| CMRR at 10 kHz, referred to the gain of 4, every one of 30 samples | 50 dB min | | 55.6 dB | tt, sample 8 (greatest 87.7 dB) | cmrr | three extractions |
| PSRR at 100 kHz, referred to the gain of 4, every one of 30 samples | 50 dB min | | 61.6 dB | tt, sample 8 (greatest 92.8 dB) | psrr | three extractions |
| Output CM minus a driven vocm, at 1.0 V and VDD - 1.0 V | within 25 mV | -2.2 mV (1.0 V), -4.7 mV (2.3 V) | -6.8 mV | ff_hot, VDD - 1.0 V | vocm | three extractions |
| THD at 100 kHz, 1 Vppd, vocm at 1.0 V and VDD - 1.0 V | -66 dBc max | -116.8 dBc (1.0 V), -115.4 dBc (2.3 V) | -105.5 dBc | ff_hot, VDD - 1.0 V | vocm_thd | three extractions |
| Supply current in power-down, reference mirror included, typical | 1 uA max | 0.00007 uA | | tt only | pd_current | three extractions |
| Supply current in power-down, reference mirror included | 20 uA max | 0.00007 uA | 0.022 uA | ff_hot | pd_current | three extractions |
| Wake, the later of two, to within 122 uV of 0.4 V out | 5 us max | 0.26 us | 0.28 us | ss_hot | wake | three extractions |
| Settling of a -0.4 V to +0.4 V step to within 122 uV | 100 ns max | 57.7 ns | 79.9 ns | ss_hot | settle | three extractions |
| Open-loop DC gain (stretch) | 66 dB min | 68.0 dB | 65.2 dB, missed | ff_hot | loop | three extractions |
| First-stage gain, ngspice minus table (stretch) | within 3 dB | +0.15 dB | | tt only, mean of 30 samples | lutgain | three extractions and tables |
| First-stage gain, ngspice minus table, every corner (stretch) | within 1 dB | +0.15 dB | -0.56 dB | ff_hot, mean of 30 samples | lutgain | three extractions and tables |
| First-stage gain sigma, ngspice over table (stretch) | 0.8 to 1.2 | 0.74, missed | 0.59, missed at every corner | ff_cold, 30 samples | lutgain | three extractions and tables |

F6 (the stage-2 loads left at the 1.2 V driver's 90 units, in the schematic and the drawn core) failed thd_4vppd, at -64.1 dBc at ff_hot. On the extractions the offset sigma reads 1.25 to 1.32 mV, inside the plan's 1.5 mV budget, against 1.56 to 1.67 mV on the schematic, and the first-stage gain sigma over the table's misses its window at all five corners, where the schematic met it at three. The extraction writes each finger as a device line of its own, and the kit draws mismatch once for each device line, while the schematic's m= groups share one draw; we take that as the likely cause, untested (design notes, "Layout of the 3.3 V blocks"). Outside CI, on the hv schematic (2026-12-26), `make headroom CONFIG=signoff/adc_driver_hv.toml` keeps every device 169 mV or more above Vdsat over its 27 runs, and `make crossings CONFIG=signoff/adc_driver_hv.toml` met every binding row at the four hv crossings (20 runs).

The blocks and the top, each in its own configuration in the same CI run, with DRC clean, LVS matched and capacitance extracted in every one (the hv blocks at the hv tt, ss_cold and ff_hot corners):

| Configuration | Area | Its row | Limit | Figures (tt, and the extremes) | Source |
|---|---|---|---|---|---|
| ota_core | 13355 um2 (161.1 by 82.9 um) | open-loop unity-gain frequency into 2 pF alone | 80 MHz min | 147.3 MHz at tt, 188.6 MHz at ss_cold, 111.1 MHz at ff_hot (open-loop gain 55.2, 55.8 and 54.1 dB) | extracted core, schematic bias |
| bias | 1181.5 um2 (49.2 by 24.0 um), budget 2000 um2 | bias_tail_current: stage-1 tail replica (45 PMOS units) on vbp | 162 to 198 uA | 180.8 uA at tt, 168.2 uA at ss_cold, 192.2 uA at ff_hot | extracted bias |
| gain_network | 800.4 um2 (60.4 by 13.3 um), budget 1500 um2 | network_ratio_mismatch: sigma of the two sides' Rf/Rin difference, 30 samples at tt | 0.8 % max | 0.715 % | extracted network |
| adc_driver_top | 19077 um2 (168.2 by 113.4 um), budget 20000 um2; LEF judged (3 of 3) | top_thd: THD at 100 kHz and 1 Vppd on the whole extracted top | -66 dBc max | -80.6 dBc at tt, -73.3 dBc at ss_hot, -80.2 dBc at ff_hot | extracted top |
| ota_core_hv | 16374 um2 (145.6 by 112.5 um), budget 30000 um2 | open-loop unity-gain frequency into 2 pF alone | 80 MHz min | 263.4 MHz at tt, 303.4 MHz at ss_cold, 216.2 MHz at ff_hot (open-loop gain 73.0, 73.7 and 71.5 dB) | extracted hv core, hv bias schematic |
| bias_hv | 694.8 um2 (35.5 by 19.6 um) | bias_tail_current: stage-1 tail replica (45 hv PMOS units) on vbp | 162 to 198 uA | 177.6 uA at tt, 180.0 uA at ss_cold, 176.1 uA at ff_hot | extracted hv bias |

top_thd reads the same as the driver's THD row to the printed digit, while HD2, far below it, differs (-148.3 against -151.8 dBc at tt), so the wires between the blocks were simulated and cost nothing at 100 kHz.

Planted faults, each a patch applied to a copy: F1 (CMFB inputs exchanged) failed output_cm at every corner, with the output CM 521 to 636 mV above half the supply; F2 (Miller capacitors at half area) failed pm_dm (51.8 deg at ff_cold); F3 (in the core's configuration) failed LVS; F4 (one side's feedback from the wrong output, in `layout/adc_driver.py`) failed the top's LVS, which reported that port outp has one rppd end too many and outn one too few; F5 (the vocm pin wired straight to vref, in the CMFB's schematic and the drawn core) failed vocm_track at every corner and both ends (452 to 534 mV above the pin); F7 (in the hv core's configuration, one error-amplifier diode unit placed from the lv PCell, whose gate stays outside the closed ThickGateOx) failed the hv core's LVS, which reported one sg13_lv_nmos in the layout and none in the schematic.

The stochastic tables predict a first-stage gain of 27.46 dB at tt (sizing report, "Gain of stage1"), and ngspice reads 27.17 dB on average over 30 mismatch samples inside the whole amplifier. `make lut` built all 14 tables (sg13_lv NMOS and PMOS at seven process and temperature conditions, 100 mismatch samples a point) in 3 min 4 s of wall time on 8 cores, using 1274 s of CPU (user plus system), while other simulations shared the machine.

`make headroom` (schematic, outside CI, on 2026-12-25 with the power-down switches in place) keeps every device of the amplifier 100 mV or more above Vdsat at the five corners and the four crossings, each with vocm open and driven at 0.54 V and at VDD - 0.54 V (27 runs); the least is the reference diode mb0 at 102.1 mV at ff_hot, the mirror cascode mb1c keeps 102.9 mV at ss_hot, and the least outside the bias is the CMFB diode xdcm1 at 104.0 mV at ff_hot with 1.08 V. The nine power-down switches are left out of the check, because a switch is never meant to be in saturation.

The datasheet (`doc/datasheet.md`) gives every row with its minimum, typical and maximum over the corners, the pins and their places, and the main curves. The placed top and the drawn core, from `layout/plot_layout.py`:

![The placed top, adc_driver, as drawn by layout/adc_driver.py](doc/adc_driver_layout.png)

![The OTA core as drawn by layout/ota_core.py](doc/layout.png)

The 3.3 V core and bias:

![The 3.3 V OTA core as drawn by layout/ota_core_hv.py](doc/hv_core_layout.png)

![The 3.3 V bias as drawn by layout/bias_hv.py](doc/hv_bias_layout.png)

## Using it

The kit must lie under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), with ngspice 45, OpenVAF and the `signoff` command on the PATH. `signoff` is the project's sign-off tool and this project needs it: only a run whose last line reads SIGNOFF PASS is signed off. Python 3.11 with venv is needed, and the make targets build their own environment under `build/`.

Two commands do all the set-up on a fresh machine:

```
make typical    # builds the tables and the layout, runs every bench of the 1.2 V driver at tt on the three extracted blocks, side by side on the machine's cores, and prints the table of rows
make test       # builds the tables and runs the tests
```

`make typical CONFIG=signoff/adc_driver_hv.toml` runs the 3.3 V driver's benches at tt the same way.

`bash .ci/run` is what CI runs: the tables of both families, the layout and the model, then `signoff run` on every configuration in `signoff/`, all at once, each into its own log that is printed when it ends (the 1.2 V driver over every corner with its faults F1, F2 and F5; the 3.3 V driver over the hv corners with F6; the core, the bias and the network of each variant with DRC, LVS, extraction, area and its own row, the lv core with F3 and the hv core with F7; the top with its LEF, DRC, LVS, extraction, area, top_thd and F4). While those run, it runs the tests and `layout/kit_rules.py` on every drawn GDS (the core, the bias, the network and the top of the 1.2 V driver, and the core and bias of the 3.3 V driver). Last come `simulate/device_check.py` over the runs of the 3.3 V driver, core and bias, and the pending list. It prints each stage's wall and CPU time and its own in all. On a clean clone of 3d39595 with 8 cores it took 1331 s and 9972 s of CPU (166 CPU-minutes) in all, the machine otherwise idle, and every configuration ended SIGNOFF PASS. The design notes ("CI budget") give the stages.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block: bias, stage1, stage2, cmfb, gain_network, and the levels ota_core and adc_driver; `top/adc_driver.spice`, the top's LVS schematic, which includes the blocks; `adc_driver.sym`, the xschem symbol |
| `layout/` | `bias.py`, `gain_network.py` and `ota_core.py`, which draw the blocks from the kit's PCells, and `adc_driver.py`, which places and wires them and writes the LEF abstract (`make layout`, to `build/gds/` and `build/lef/adc_driver.lef`); `bias_hv.py` and `ota_core_hv.py`, which draw the 3.3 V bias and core from the hv PCells (to `build/gds/hv/`); `primitives.py`, the drawing primitives and matched rows that they share; `kit_rules.py`, our own measurement of LU.b and the wide-metal spacing rules; `plot_layout.py`, which draws the layout pictures in `doc/` |
| `simulate/` | the one corner table reader (from the limits file that a configuration includes, with the four crossings of that variant's supply range), the one ngspice runner that our scripts use, and the device check that fails a 3.3 V run holding an sg13_lv device |
| `benches/` | plain ngspice decks, one for each row, and each variant's bench fixture (`fixture_lv.spice`, `fixture_hv.spice`) with the devices that benches build around the driver and the benches' levels |
| `tiledlut/` | the stochastic look-up tables: sweep, fit, predict and size |
| `model/` | the Verilog-A model (`make model` compiles it with OpenVAF), its fit and model bench, and the dynamic-range sweep |
| `measure/` | FFT, noise integration and loop gain, run as the benches' posts |
| `signoff/` | each driver's configuration, one for each drawn block (ota_core, bias, gain_network, and ota_core_hv and bias_hv of the 3.3 V driver) and one for the placed top (adc_driver_top), the locked limits of both variants and the pending list |
| `tests/` | the tests, their cases in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `doc/` | datasheet, sizing report (generated), design notes and changes to the plan, design review, design failures, and the datasheet's plots with their generators |

The design has no synthesised logic. Its one digital input, pd, drives one transistor-level inverter and the power-down switches, drawn by hand in the bias and the core, and there is no trim, clock or register, so the check's logic items (a bench around a model, a reset test, the OpenROAD flow and a logic fault) still do not apply.

## Design checks without rows

| Command | What it runs |
|---|---|
| `make stage2-hd3` | stage 2 open loop into its real load at 100 kHz, at the fixture's peak a side (0.25 V; 1 V for the 3.3 V driver), at the five locked corners |
| `make headroom` | abs(Vds) - Vdsat of every device of the amplifier at rest (the power-down switches aside), at the five locked corners and the four crossings, with vocm open and at both ends of its range; flags any under 100 mV |
| `make crossings` | the shortest bench of each block at the four crossings (ff hot at the variant's lowest supply, ss cold at its highest, ss with bcs passives, ff with wcs passives), against the rows; outside CI, results in the design notes, section "Crossings" |
| `make layout` | draws the three blocks and the top to `build/gds/`, the 3.3 V bias and core to `build/gds/hv/`, and the top's LEF to `build/lef/adc_driver.lef` |
| `python -m tiledlut intrinsic` | gds/ID and gm/gds against length from the tables |
| `make lut-spread-check` | the tables' predicted spread against direct mismatch runs at widths the tables do not hold |
| `make sizing` | regenerates `doc/sizing.md` from `tiledlut/design.toml` |
| `make plots` | runs the ac, loop, tran, offset, wake and settle benches on the three extracted blocks at the corners the datasheet shows, and draws its curves |
| `make dynamic-range` | fits the model at tt and ss_hot, sweeps it from 10 mVppd to 2.5 Vppd with transistor points at 0.1, 1 and 2 Vppd, and draws `doc/dynamic_range.png` |

The three design checks take `CONFIG=signoff/adc_driver_hv.toml` to run the 3.3 V driver, which reads its corners, fixture and cells from that configuration and leaves its results in `build/checks/adc_driver_hv/`. Without it they run the 1.2 V driver, whose results stay in `build/checks/`. After `signoff run signoff/adc_driver_hv.toml`, `build/venv/bin/python -m simulate.device_check build/signoff/adc_driver_hv` fails on any sg13_lv device in the run's netlists, and on a folder that holds no run.
