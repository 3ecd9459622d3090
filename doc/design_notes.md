# Design notes

The circuit follows the architecture's five blocks. Where the design moved away from the plan, the change and its reason are below. Each figure names the run that made it and whether it comes from the schematic or the extracted core; the rows' figures at every corner are in the README, from the CI run named there.

## Changes to the plan

- **PMOS current sources at L 1.04 um.** The vbp diode, both tails and the stage-2 loads share one PMOS unit (W 4.8 um, L 1.04 um, gm/ID 12 at 4 uA). At L 0.52 um the stage-1 tail's output conductance closed a positive common-mode loop through the feedback network and the pair's sources, of gain above 1 at ss_cold (see the failures note).
- **Sense ports on the core.** The CMFB sense resistors and their bypass capacitors end on the core's own ports `sensep` and `sensen`, which `adc_driver` joins to `outp` and `outn`. The loop bench can then break the common-mode loop at the core's edge, between the core's outputs and all that they drive (sense ports, network and load), and the differential loop at gp and gn, on the extracted core. The break encloses both the CMFB loop and the inner loop through the input pair, whose Tian loop gain held a right-half-plane pole when the break sat at vcs.
- **Sense at half the output CM.** Six rhigh units a side from the sense ports to vcs and three from vcs to vss give vcs = 0.5 of the output CM, and vref is 0.25 VDD (15 units over 5). At 0.7 the error amplifier's tail had 50 mV above Vdsat at ss_cold; it now has 149.9 mV at ss_cold (`make headroom`, schematic). The bypass capacitors (200 fF from each sense port to vcs, 310 fF from vcs to vss, with about 90 fF of gate) hold the same ratio above the divider's corner.
- **Error amplifier at 60 uA.** Each error-amplifier diode is three NMOS units, and the mirror ratio to each stage-1 load is 1:3 instead of 1:9. This keeps the pole at vcmfb, which carries 18 load gates, well above the CM crossover near 30 MHz. The plan budgeted 50 uA for the error amplifier.
- **Stage-2 drivers denser than the loads.** Each side has 24 NMOS units at 15 uA (360 uA) under 90 PMOS units at 4 uA. With the drivers at the stage-1 load density, o1 rested below vcmfb and the stage-1 loads had 71 mV above Vdsat at ff_hot. 24 units keep the loads 119.5 mV or more above Vdsat at every corner and crossing (ff_hot is the least, `make headroom`, schematic) and hold THD at ss_hot at -73.7 dBc (failures note, "Stage-1 loads").
- **Rz of 1.6 kohm.** The nulling resistor is well above 1/gm2, which puts a left-half-plane zero near 90 MHz. Without it the margins at tt fall from 82 to 66 degrees (DM) and from 69 to 54 degrees (CM) (loop bench on the schematic, run while choosing F2).
- **Bias reference without its own cascode.** The reference is a plain NMOS diode under a 21.1 kohm rppd resistor (eight straight units in series), and the cascode gate of the mirror is taken from the top of the resistor. Vgs of the diode at ff_hot (0.31 V) cannot hold two devices in saturation. The resistor and the cascode's four units share the window between the cascode at ss_hot (103.0 mV) and the mirror device at ff_hot and 1.08 V (103.7 mV) (`make headroom`, schematic). The PMOS diode's fingers are 0.95 of the tail unit, which makes up for the current that both mirrors lose to channel-length modulation at ss_cold.
- **No estimated wire loads.** The schematic and every bench carried estimated wire capacitances at gp, gn, the outputs and vbp while nothing was drawn. They are gone: every row bench now simulates the core's extraction, and no bench keeps a private copy of a load that the extraction already holds.
- **DC gain near 50 dB.** The plan asked for 60 dB at ss_hot. The budget is now 48 dB of loaded open-loop gain at every corner and 30 dB of loop gain at 300 kHz at ss_hot. The analysis is below.
- **Stage-1 loads of 28 um2 a side.** The noise budget asked for 30 um2. The loads are nine NMOS units of 3.12 um by 1.04 um. The noise row reads 213 uVrms at ss_hot against 250 on the extracted core (CI run in the README).

## Device units

| Unit | Type | W (um) | L (um) | Current | gm/ID | Used in |
|---|---|---|---|---|---|---|
| NMOS unit | sg13_lv_nmos | 3.12 | 1.04 | 10 uA | 12 | bias reference (1) and mirror (2), stage-1 loads (9 a side), error-amplifier diodes (3 each); at 15 uA in the stage-2 drivers (24 a side) |
| PMOS unit | sg13_lv_pmos | 4.8 | 1.04 | 4 uA | 12 | vbp diode (5), stage-1 tail (45), error-amplifier tail (15), stage-2 loads (90 a side) |
| Input device | sg13_lv_pmos | 26.08, 4 fingers | 0.52 | 22.5 uA | 15 | four a side in stage 1 |
| Error-amplifier input | sg13_lv_pmos | 28.56, 4 fingers | 0.52 | 30 uA | 14 | one a side in the CMFB |
| Bias cascode | sg13_lv_nmos | 7.22 | 0.52 | 5 uA | 23 | four in the bias mirror |

Matched devices (the input pair, the stage-1 loads and the error-amplifier diodes) are repeated instances. The current-source groups and the stage-2 devices are one kit device each with `m=`, which draws one mismatch sample for the group, scaled by its whole area.

## Open-loop DC gain against the stretch row

The stretch row asks for 66 dB of loaded open-loop gain. On the extracted core the loop bench reads 50.3 dB at tt and 48.3 dB at ff_hot (CI run in the README), and on the schematic 47.6 dB at ff_hot with 1.08 V (`make crossings`). Three attempts in the architecture (stage-2 length, stage-1 load length, input-pair width) are recorded in the failures note; none gained more than 1.7 dB, each cost phase margin at ff_hot, and one took pm_cm below its row.

The reason is the output conductance of sg13_lv. `python -m tiledlut intrinsic --condition tt_27 ff_105 ss_105` prints the tables' mean gds/ID at gm/ID 12 and Vds 0.55 V:

| L (um) | NMOS gds/ID tt_27 (1/V) | NMOS gm/gds tt_27 | NMOS gds/ID ff_105 | PMOS gds/ID tt_27 | PMOS gm/gds tt_27 |
|---|---|---|---|---|---|
| 0.13 | 0.717 | 16.7 | 0.843 | 0.694 | 17.3 |
| 0.26 | 0.586 | 20.5 | 0.660 | 0.241 | 49.8 |
| 0.52 | 0.472 | 25.4 | 0.515 | 0.130 | 92.3 |
| 1.04 | 0.382 | 31.4 | 0.410 | 0.079 | 151.9 |

The NMOS devices, which are the stage-1 loads and the stage-2 drivers, fall only as about L^-0.3 and give an intrinsic gain of 31 at the tables' longest length. Stage 1 is then gm1/(gds_pair + gds_load) = 15/(0.13 + 0.38) = 29 (29 dB). Stage 2 has its 360 uA driver at gm/ID near 10, loaded by its own gds (0.38 + 0.08 per volt of ID, 166 uS) and by the feedback network's 9 kohm a side (111 uS): 3.6 mS / 277 uS = 13 (22 dB). The network alone limits stage 2 to gm2 times 9 kohm, 32 (30 dB), even with ideal devices. 66 dB would need about 15 dB more, which only cascodes give, and a cascode in either stage leaves no headroom at 1.08 V with the headroom rule of 100 mV above Vdsat. The row stays printed as unmet, and no binding row's margin is traded for it.

## Crossings

`make crossings` runs the shortest bench of each block once on the schematic at the four crossings that the corner table defines as moves of the locked corners. The table below is from that run with the current design (20 runs, none failed). Every binding row holds at every crossing; only the stretch row dc_gain is missed, as at the locked corners.

| Crossing | From | PM DM (deg) | PM CM (deg) | Gain | THD (dBc) | Output CM (mV) | Start-up (us) | A0 (dB) | Headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ff, 105 C, 1.08 V | ff_hot | 76.9 | 67.3 | 3.736 | -73.7 | 4.6 | 0.16 | 47.6 | 101.8 |
| ss, -40 C, 1.32 V | ss_cold | 87.2 | 71.4 | 4.114 | -84.5 | 1.4 | 0.19 | 52.6 | 161.3 |
| ss, -40 C, bcs passives | ss_cold | 79.1 | 68.2 | 3.727 | -79.8 | 4.0 | 0.16 | 51.0 | 116.4 |
| ff, 105 C, wcs passives | ff_hot | 84.1 | 70.1 | 4.127 | -80.5 | 2.7 | 0.18 | 49.3 | 102.1 |

Before the bias resistor was shortened the same target passed too, with the bias cascode at 90.6 mV at ss_hot; `make headroom`, which runs the locked corners beside the crossings, found it, and the failures note has the fix. The thinnest crossing is ff at 1.08 V: the error-amplifier diode xdcm1 keeps 101.8 mV, and the gain falls to 3.736 against the 3.6 limit.

## Stage-2 open-loop HD3

`make stage2-hd3` drives stage 2 alone, open loop, into its real load at 100 kHz with the fixture's `stage2_peak` a side (0.25 V). The table is from `make stage2-hd3 CHECK_JOBS=3` on the schematic (2026-12-26).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Open-loop HD3 (dBc) | -45.1 | -42.8 | -40.0 | -47.1 | -47.0 |
| Output CM during the tone (mV from VDD/2) | 0.07 | 0.11 | 0.18 | 0.05 | 0.02 |
| Output CM in the first transient, o1 at its rest level (mV) | 0.90 | 1.22 | 1.30 | 0.56 | 0.09 |

The bench holds o1 as follows:

- At the operating point a servo from the output CM sets the o1 common mode, which puts the output CM at VDD/2.
- In each transient the same source stands at the level that the servo found, so o1 does not follow the tone. A hold capacitor was used before and stalled the step (failures note, "Stage-2 HD3 bench stalled on its 1 mF hold").
- With o1 held still, the stage's own even order moves the mean output CM during the tone. A first transient reads that mean over two periods (last row), the servo's set point is moved by as much the other way, and o1 is held at the new level for the recorded transient (second row).
- The post refuses a run whose swing is more than 3 % from the peak, or whose output CM during the tone is more than 2 % of the peak from VDD/2 (5 mV here, 20 mV at the hv 1 V peak).

With 31.6 dB of loop gain at 300 kHz at ss_hot (loop bench, extracted core, CI run in the README), open-loop HD3 less the loop gain comes to -71.6 dBc there, and the THD row reads -73.3 dBc in the same CI run, 1.7 dB better.

## Planted fault F1 by hand

With F1's patch applied in a copy of the project and the layout redrawn (the bias resistor then at 170 um, before its last trim to 166 um), `signoff sim signoff/adc_driver.toml op --corner tt` on the extracted core read an output common mode of 1.178 V from a 1.2 V supply (output_cm 578 mV against the 25 mV limit) and a supply current of 0.455 mA: the output CM runs to the top rail, as the fault's positive CM loop should make it. In the CI run named in the README, the fault's own run failed output_cm at all five corners, from -638 mV (ff_hot, the bottom rail) to +635 mV, and F3 failed LVS on the core: o1p and o1n were unmatched, and one layout net held both Rz ends and both drivers' gates.

## Behavioural model and its fit

The model follows the core's structure, so that its cubic sits inside the Miller loop as the second stage's does. Stage 2, Cc and Rz are held at the values that the variant's bench fixture gives (`model_` parameters, table below). The model bench fits gm1, g1 and c1 by least squares to the loaded core's open-loop gain, unity-gain frequency and margin (the feedback is broken at gp and gn through 1 GH, with the network still loading the outputs), then vlim and k3 to the closed loop's slow DC sweep: vlim sets the swing at the ends of a sweep into clipping, and k3 the static third harmonic at an output peak of the fixture's share of that swing. For each vlim, k3 is found by a secant search, and vlim is searched around it. The fit never sees the 100 kHz tone.

| Held value | 1.2 V driver | 3.3 V driver | Source |
|---|---|---|---|
| gm2, each side | 3.67 mS | 6.64 mS | lv sizing, hv operating point at tt |
| g2, each output | 166 uS | 125 uS | lv sizing, hv operating point at tt |
| Cc, Rz | 1.5 pF, 1.6 kohm | 1.3 pF, 2.4 kohm | as drawn |
| c2, each output | 50 fF | 50 fF | |
| HD3 fit point, share of the swing | 0.35 | 0.125 | 0.40 V peak at tt in both |

A missing, repeated or unreadable value stops the bench. The model limits stage 2's current and not its output voltage, so past the limit the network still feeds the source through into g2, at 0.38 of the source in lv and 0.44 in hv. The swing check allows that gain at the ends of the model's sweep.

We first fitted k3 to the cubic of a polynomial over 0.7 of the swing. At tt that agreed within 0.2 dB, but at ss_hot the transistors' curve bends harder than a cubic near its knee, and the polynomial even read an expansive cubic: the model came out 9 dB optimistic there. The static third harmonic at a fixed share of the swing is a figure of the curve's own shape and gave -0.05 dB at ss_hot and +1.1 dB at tt.

| Figure | Transistors, tt | Model, tt | Transistors, ss_hot | Model, ss_hot |
|---|---|---|---|---|
| Open-loop gain (dB) | 50.40 | 50.40 | 48.64 | 48.64 |
| Unity-gain frequency (MHz) | 138.0 | 138.0 | 106.1 | 106.1 |
| Static HD3 at 0.35 of the swing (dBc) | -84.99 | -84.98 | -81.46 | -81.46 |
| Swing (V) | 1.144 | 1.144 | 1.011 | 1.011 |
| HD3 at 100 kHz, 1 Vppd (dBc) | -80.64 | -79.57 | -73.38 | -73.60 |

These are from `make dynamic-range` (2026-12-25), which runs the model bench at tt and ss_hot on the three extracted blocks. The fit made on the extracted core alone, with the bias and the network schematic, read 131.6 MHz and 100.9 MHz; the drawn bias runs the stages 4.6 % higher in current (supply current 1.007 mA against 0.963 mA), because its PMOS diode was narrowed (design failures, "Stage-1 tail 11 % short at ss_cold").

At 3.3 V the fit point had to move. Fitted at 0.35 of the hv swing (1.12 V peak), the model's static third grew faster with amplitude than the transistors' and read 4.8 dB low at the tone's 0.5 V peak, so model_hd3 came out at -4.55 dB. Fitted at 0.40 V peak, as in lv, it stays within 0.25 dB of the transistors from 0.3 to 0.5 V peak.

| Figure | Transistors, hv tt | Model, hv tt |
|---|---|---|
| Open-loop gain (dB) | 67.96 | 67.96 |
| Unity-gain frequency (MHz) | 226.9 | 226.9 |
| Static HD3 at 0.125 of the swing (dBc) | -126.02 | -125.99 |
| Swing (V) | 3.210 | 3.211 |
| HD3 at 100 kHz, 1 Vppd (dBc) | -121.82 | -121.36 |

These are from `signoff sim signoff/adc_driver_hv.toml model --corner tt` on the hv schematics. Other hv corners have not been run. Near clipping the hv model did not follow the transistors in the fit made with the first stage-2 drivers (26 units of 8 um by 1 um): its static curve rose to 3.62 V before falling back to 3.19 V at the sweep's ends, and its static third read 2.2 dB high at 1.1 V peak and 5.0 dB high at 2 V peak. The fit with the present drivers has not been checked near clipping, so the model does not stand in for the transistors at 4 Vppd.

## Dynamic range

`make dynamic-range` sweeps the fitted model from 40 dB below 1 Vppd to 2.5 Vppd at tt and ss_hot, and runs the three extracted blocks at 0.1, 1 and 2 Vppd beside it. SNR takes the noise bench's .noise figure at each corner. The model follows the transistors within 1.1 dB at 1 Vppd and is optimistic near clipping, by 9 dB at tt and 18 dB at ss_hot at 2 Vppd. Its limit is set by the ends of the DC sweep, while the transistors start to compress well before them: at tt their incremental gain has fallen from 3.93 to 3.71 at 0.94 V of a 1.14 V swing. We tried, in a scratch copy, a limit of fitted order with a second static point at 0.85 of the swing in place of the swing itself. At tt it brought 2 Vppd within 1.2 dB, but it moved the swing to 0.93 V and 1 Vppd by 1.5 dB, and its search did not converge at ss_hot, so it was not kept. The plot marks which points are the model's.

## Planted fault F2

F2 draws both Miller capacitors at half their area in the schematic and in the layout script. Run by hand in a copy of the project (`signoff sim` on the extracted core), it took pm_dm to 53.3 deg at ff_cold and 54.5 deg at ff_hot, below the 55 deg row, and the model bench at tt fitted gm1 of 2.19 mS against 1.32 mS, g1 of 92 uS against 56 uS and c1 of 2.04 pF against 1.13 pF, with the loaded open loop's margin falling from 53.7 to 35.2 deg. Its entry fails spec:pm_dm. Two other slips were tried on the schematic and left out, because no row caught them: Rz left out (pm_dm 61.4 deg at ff_cold) and the stage-2 PMOS loads at half ratio (pm_dm 68.8 deg at ff_hot, THD -74.0 dBc at ss_hot). The stage-2 drivers at half ratio did fail THD at ss_hot (-64.9 dBc), but halving a row of the drawn NMOS units cannot be done in the layout script without moving every device after it.

## Spread of the table prediction

The first-stage gain's spread comes mostly from its current. Probed over the same 30 seeds, the gain correlates at -0.87 with the tail current, whose sigma is 3.0 % (3.3 % from the tables). The table tool now draws the current once from the mirror chain (iref, mb0, mb1, the vbp diode and the tail) and moves every device's gm/ID, gds/ID and |Vds| with it. The lutgain bench prints the predicted mean and sigma beside each sample's gain, and the stretch rows judge them at every corner (`signoff sim signoff/adc_driver.toml lutgain --corner C`, 30 samples each, extracted core):

| Corner | Table mean (dB) | ngspice mean (dB) | Error (dB) | Table sigma (dB) | ngspice sigma (dB) | ngspice / table |
|---|---|---|---|---|---|---|
| tt | 27.456 | 27.206 | -0.250 | 0.0178 | 0.0230 | 1.29 |
| ss_cold | 27.531 | 27.701 | +0.170 | 0.0320 | 0.0382 | 1.19 |
| ss_hot | 27.211 | 26.765 | -0.446 | 0.0044 | 0.0254 | 5.72 |
| ff_cold | 27.688 | 27.403 | -0.285 | 0.0350 | 0.0339 | 0.97 |
| ff_hot | 27.528 | 26.532 | -0.996 | 0.0068 | 0.0145 | 2.14 |

The mean holds within 1 dB at every corner, at ff_hot by 4 mdB. The sigma holds within 20 % only at ss_cold and ff_cold. Two causes are known. The pair's |Vds| intent is 0.4 V, while the circuit rests at 0.375 V at tt, and with the resting value the tool reads 0.0212 dB there; the intent is kept, because it sets the pair's width in the sizing report. The pair's gate common mode follows the output common mode through the network, so CMFB and resistor mismatch, which the tables do not hold, move its |Vds| and add 0.011 to 0.016 dB at every corner, which is why the hot corners fall far short.

With the bias and the gain network drawn and extracted as well, and the power-down switches in place (the driver's run in the README), the prediction is unchanged and ngspice reads 27.170, 27.652, 26.718, 27.359 and 26.506 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, so the mean's error at ff_hot grows to -1.022 dB, 22 mdB outside the stretch row, which is pending. The drawn bias sets the stage-1 tail at 192.2 uA at ff_hot against the 180 uA at which the tables size and predict the stage (bias_tail_current, the bias's own configuration); that it causes the miss is likely but not tested. The sigma ratios read 1.55, 1.48, 6.95, 1.18 and 2.47.

## Layout of the core

`layout/ota_core.py` draws the core from the kit's PCells (161.1 um by 82.9 um, 13355 um2, by its own printout). The NMOS row holds the stage-2 drivers outside, then the error-amplifier diodes, with the stage-1 loads interdigitated between them; the input pair is two rows, ABBA over BAAB, with dummies at both ends; the PMOS sources are three rows on one vbp line; Cc and Rz are mirrored about the centre line; the CMFB error amplifier, its rhigh dividers and its capacitors stand to the right. `doc/layout.png` is drawn from the GDS by `layout/plot_layout.py`.

The kit's DRC deck tests the wide-metal spacing rules only between a wide shape and a narrow one, so two wide shapes near each other pass it. `layout/kit_rules.py` measures those rules and LU.b by distance on the core, and CI runs it.

## Modes

vocm is the tap between the upper ten and the lower ten units of the CMFB's reference divider, so vref is half of vocm and the output common mode, sensed at half its level, follows vocm. Left open, the pin rests at VDD/2 behind five units in parallel. A PMOS switch at the top of the divider (6 um by 0.13 um) opens in power-down and cuts its current. Its on-resistance is 0.11 % of the divider at ss_hot, its worst corner, which moves the open level by under 1 mV (0.59952 V at tt against 0.6 V, schematic). We sized the one switch rather than match it with an always-on NMOS in the lower leg, because an NMOS does not track the PMOS over the corners.

In power-down the bias opens a transmission gate between the iref pin and the node of rcas and mb1c's gate, pulls vbp to vdd and ngate to vss, and the core pulls o1p and o1n to vss. The gate's PMOS is five 4 um fingers, so its drop at 10 uA stays under 9 mV at ss_cold and 1.08 V. The chip's reference mirror then keeps 0.399 V across it. The o1 pull-downs are 0.5 um by 0.5 um, so they add about 0.5 fF to the drivers' gates.

Planted fault F5 wires the vocm pin straight to vref. Run by hand in a copy of the project (`signoff sim signoff/adc_driver.toml vocm --corner tt`, the three extractions with the patch applied and the layout redrawn), it set the output common mode at 1.069 V with vocm driven at 0.54 V and at 1.179 V with vocm at 0.66 V, 529 mV and 519 mV above the pin. Left open, the output common mode stays at VDD/2, so only the vocm rows can catch it.

## The 3.3 V variant

The hv driver is the same circuit on sg13_hv devices, in `cells/hv/` with the subcircuit names and ports of the lv blocks, under the shared level above (`cells/adc_driver.spice`) and the shared gain network. Its configuration is `signoff/adc_driver_hv.toml`, which includes the locked hv limits and the hv bench fixture. The variant was closed on its schematic, and the figures in the sections below come from the schematic unless they say otherwise. Its bias and core are now drawn, and every hv row simulates the three extractions (section "Layout of the 3.3 V blocks").

### Device units

| Unit | Type | W (um) | L (um) | Current | gm/ID | Used in |
|---|---|---|---|---|---|---|
| NMOS unit | sg13_hv_nmos | 8 | 1 | 10 uA | 10.8 | bias reference (1), mirror (2) and cascode (4), stage-1 loads (9 a side), error-amplifier diodes (3 each) |
| Stage-2 driver | sg13_hv_nmos | 8 | 0.5 | 7.8 uA | 16.6 | 52 a side in stage 2 |
| PMOS unit | sg13_hv_pmos | 5 | 1 | 4 uA | 8 | vbp diode (5), stage-1 tail (45), error-amplifier tail (15), stage-2 loads (140 a side) |
| Input device | sg13_hv_pmos | 96, 12 fingers | 0.6 | 22.5 uA | 15 | four a side in stage 1 |
| Error-amplifier input | sg13_hv_pmos | 96, 12 fingers | 0.5 | 30 uA | 14.5 | one a side in the CMFB |

The gm/ID figures are the hv tables' (`doc/sizing_hv.md`, generated from `tiledlut/design_hv.toml`, whose widths agree with the cells). The PMOS unit runs at a lower gm/ID than in lv: at 3.3 V there is room for its 0.26 V of Vdsat, and a smaller unit keeps the 140 load units of each stage-2 side to 700 um of gate.

### Changes from the lv circuit

- **Stage 2 at 560 uA a side.** Each output sends 140 uA at tt into the network against the 0.25 V source (276 uA at ff_hot with vocm at VDD - 1.0 V) and swings 137 uA more at 4 Vppd, so the load carries 560 uA (550 uA at tt) and the driver rests near 400 uA at tt.
- **Cc 1.3 pF and Rz 2.4 kohm.** The lv values left 35.2 dB of loop gain at 300 kHz at ss_hot. 1.3 pF gives 36.3 dB, and the larger Rz gives back the phase margin that the smaller Cc took (design failures, "3.3 V driver, loop gain at 300 kHz short at ss_hot").
- **Input pair of 230 um2 a side.** Four instances of 96 um by 0.6 um, 4.2 times the lv area, against the hv devices' larger Vth mismatch (design failures, "3.3 V driver, offset over its budget").
- **Stage-2 drivers wide and short.** o1 is the drivers' Vgs, and the input pair's |Vds| is gp plus its Vsg less o1. With vocm at 1.0 V gp is lowest (0.40 V) and the drivers carry the most, and with 26 units of 8 um by 1 um the pair kept only 41 mV above Vdsat (ff with wcs passives) to 53 mV (ss_hot). 52 units of 8 um by 0.5 um have the same gate area and four times the W/L, so o1 falls from 0.79 to 0.68 V at tt, and the pair keeps 169 mV or more (`make headroom`, failures note "3.3 V driver, input pair near triode at vocm 1.0 V").
- **Bias resistor in rhigh.** The cascode gate sits 0.63 V above the reference diode through three rhigh units (62.7 kohm at tt). With two units the mirror device mb1 kept 69 mV above Vdsat at ff_hot, where rhigh is lowest (bcs, hot), and with three it keeps 170 mV.
- **The CMFB unchanged in ratio.** The sense divider keeps 0.5, the reference divider keeps its 20 rhigh units, and vcs sits between 0.5 and 1.3 V over the vocm range.

### Budgets

| Quantity | Target | Schematic, worst corner | Three extractions, worst corner | Run |
|---|---|---|---|---|
| Supply current at tt | 1.5 mA or less | 1.375 mA | 1.375 mA | hv driver run |
| Loop gain at 300 kHz | 36 dB or more at every corner | 36.4 dB at ss_hot | 36.6 dB at ss_hot | hv driver run, loop bench |
| Phase margin with vocm at VDD - 1.0 V | pm_dm 55 deg or more at ff_hot | 77.6 deg at ff_hot (76.5 deg at ff_cold) | not run | loop bench with vocm driven, five corners |
| Open-loop HD3 of stage 2 at +-1 V a side | -36 dBc or better at every corner | -43.4 dBc at ss_hot | no drawn stage 2 alone | `make stage2-hd3` |
| THD at 4 Vppd | -66 dBc or better | -89.1 dBc at ff_hot | -89.2 dBc at ff_hot | hv driver run, thd_4vppd |
| Offset sigma | 1.5 mV or less | 1.67 mV at ff_hot, over the budget | 1.32 mV at ff_hot | hv driver run, 30 samples at each corner |

The offset budget carries the network's ratio mismatch, which the plan puts at 0.81 mV at tt and 0.91 mV at 3.63 V, because 1.12 to 1.25 V stands across each Rf, so the transistors' share at tt is about 1.40 mV in quadrature. With the input pair at 96 um by 0.6 um the offset read 1.33 to 1.45 mV over the five corners. The third rcas unit added later changes which fixed-seed draw each device receives, and the same 30 seeds then read 1.56 to 1.67 mV. A run with the third unit and the earlier long drivers read 1.63 mV at tt, so the move comes from the draw and not from the drivers. The 30-sample sigma has a standard error of about 13 %, so both sets are one estimate near 1.5 mV. The row's 3 mV limit is met with 1.3 mV to spare, and the budget is missed on this draw.

The "hv driver run" is `signoff run signoff/adc_driver_hv.toml`, which ended SIGNOFF PASS both on the schematic (2026-12-26) and on the three extractions (the clean-clone CI run named in the README). On the extractions the offset sigma reads 1.25 to 1.32 mV over the five corners, inside the budget. The extraction writes each finger as a device line of its own, and the kit draws mismatch once for each device line, where the schematic's m= groups (the 140 load units of each stage-2 side, the 45 tail units) share one draw, so the two runs do not draw the same mismatch. We take that as the likely cause of the lower figure, untested. The loop bench with vocm driven ran as a scratch copy of `benches/loop.sp` with `vvocm vocm 0 {vdd-1.0}` beside the core, through `signoff sim` at the five corners; no row holds it.

### Stage-2 open-loop HD3 of the 3.3 V driver

`make stage2-hd3 CONFIG=signoff/adc_driver_hv.toml CHECK_JOBS=3` runs the same bench at the hv fixture's 1 V peak a side, on the schematic (2026-12-26). The budget is -36 dBc or better at every corner, and ss_hot, the worst corner, keeps 7.4 dB.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Open-loop HD3 (dBc) | -46.6 | -44.8 | -43.4 | -47.3 | -47.1 |
| Output CM during the tone (mV from VDD/2) | -1.05 | -0.42 | -1.04 | -1.34 | -1.97 |
| Output CM in the first transient, o1 at its rest level (mV) | -17.8 | -6.4 | -13.0 | -23.5 | -33.7 |

At 1 V peak the stage's even order moves the output CM far more than at lv, most at ff_cold and ff_hot, where the drivers run in weak inversion. Held at its rest level, o1 would leave the output CM 3.4 % of the peak from VDD/2 at ff_hot, and the bench's correction leaves 0.2 %. The closed loop's thd_4vppd row holds at all five corners too (hv driver run).

### Headroom and crossings

`make headroom CONFIG=signoff/adc_driver_hv.toml` (schematic, 2026-12-26) runs the five hv corners and the four hv crossings, each with vocm open and driven at 1.0 V and at VDD - 1.0 V (27 runs). Every device keeps 169 mV or more above Vdsat. The least is the input pair at ss_hot with vocm at 1.0 V (169.2 mV), then the bias mirror device mb1 at ff_hot with 2.97 V (169.9 mV).

`make crossings CONFIG=signoff/adc_driver_hv.toml` (schematic, 2026-12-26, 20 runs, none failed) met every binding row at the four hv crossings. Only the stretch row dc_gain is missed, at ff_hot with 2.97 V.

| Crossing | From | PM DM (deg) | PM CM (deg) | Gain | THD (dBc) | Output CM (mV) | Start-up (us) | A0 (dB) | Headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ff, 105 C, 2.97 V | ff_hot | 82.0 | 62.9 | 3.812 | -115.8 | -6.3 | 0.22 | 65.2 | 169.9 |
| ss, -40 C, 3.63 V | ss_cold | 92.2 | 68.5 | 4.161 | -125.6 | -4.3 | 0.23 | 69.7 | 477.1 |
| ss, -40 C, bcs passives | ss_cold | 82.1 | 62.3 | 3.790 | -121.9 | -4.5 | 0.22 | 68.7 | 334.8 |
| ff, 105 C, wcs passives | ff_hot | 90.9 | 67.8 | 4.187 | -119.8 | -6.0 | 0.23 | 66.4 | 362.6 |

### Layout of the 3.3 V blocks

The hv bias and core are drawn by scripts of their own, `layout/bias_hv.py` and `layout/ota_core_hv.py`, over the primitives of the lv scripts, with the kit's nmosHV, pmosHV, rhigh, rppd and cmim PCells. The hv MOS PCells place their contact strips and gates exactly as the lv ones do, so the rows, gate lines, dummies and tie rows are the lv primitives with another PCell name. Where the floorplan is the same in both cores, the code is shared from `layout/primitives.py`: the matched pair row (now also drawn mirrored about its middle), its gate lines, and the CMFB's two rhigh dividers with the order in which their units are joined. After each move the lv GDS files were compared with the ones drawn before it, layer by layer, and every shape and label was the same. The hv driver uses the lv gain network's GDS.

Each hv PCell carries its own ThickGateOx, 0.27 um past Activ for the NMOS and 0.62 um for the PMOS. Rows of PCells 0.6 um apart leave slots under TGO.e's 0.86 um, so `Canvas.write` closes the PCells' own shapes (grown and shrunk by 0.43 um) before the GDS is written. No script draws ThickGateOx itself. A gap wider than 0.86 um, and so a device placed from an lv PCell among hv ones, stays thin oxide, which is what F7 relies on. Closing does not fill two shapes that meet only at a corner (design failures, "3.3 V bias, ThickGateOx meeting corner to corner").

The core (145.6 um by 112.5 um, 16374 um2 by its script's printout, against the 0.03 mm2 budget) is drawn as follows:

- The NMOS rows hold each side's 52 stage-2 drivers in two rows, with the 18 stage-1 loads interdigitated in one PCell between them and the six error-amplifier diodes above the loads.
- The input pair is ABBA over BAAB, each instance one 12-finger PCell. The upper row is the lower row turned through 180 degrees with A and B exchanged, so gp and gn each have one gate line between the rows and one outside. A tie row on the tail node stands below the lower row and another above the upper row, at the same spacing.
- The PMOS current sources are five rows in one NWell, each with 28 stage-2 load units a side and 9 tail units between them.
- Rz stands beside the pair and Cc over the current sources, each side the mirror of the other about the centre line.
- The CMFB stands to the right: its error amplifier under its tail, the reference and sense dividers over it, the sense divider mirrored about its middle unit, and the sense capacitors on top.

The cmrr row has the variant's thinnest margin, so the pair's wiring was checked on the extraction (`signoff extract signoff/ota_core_hv.toml`, the coupling capacitances summed between each pair of nets). In the first drawing both gn lines were the pair's outer lines, and gn carried 78.1 fF against gp's 66.7 fF, 5.9 fF of it more to vss. After the upper row was turned, the couplings read as below. gp and gn now face each other across 0.34 um between the rows (6.18 fF), which is common to both inputs and turns no common mode into a differential signal.

| Coupling (fF) | gp | gn |
|---|---|---|
| To the tail node | 53.17 | 53.17 |
| To its own o1 (gp to o1p, gn to o1n) | 11.69 | 11.80 |
| To the other o1 | 5.31 | 5.40 |
| To vss | 1.05 | 1.01 |
| In all | 77.7 | 77.8 |

In the same extraction o1p and o1n carry 142.6 and 142.4 fF, outp and outn 181.8 and 183.2 fF, and sensep and sensen 4.57 and 4.64 fF. With the three drawn blocks, cmrr at tt read 55.45 dB on its worst of 30 samples before the change and 55.58 dB after (`signoff sim signoff/adc_driver_hv.toml cmrr --corner tt`, sample 8 both times), against 51.9 dB on the schematic. The extraction splits each multi-finger instance into its fingers, each with its own mismatch draw, so the samples are not the schematic's.

The bias (35.5 um by 19.6 um, 695 um2) holds rcas's three rhigh units between dummies on the left, one NMOS row with mb1, mb0, mb1 and the four mb1c units between dummies, and the PMOS row over it in one NWell with the vbp diode's five units between dummies and the power-down switches.

F6, the stage-2 loads left at the lv count of 90, now also sets the drawn core to 18 load units a side in each of its five rows, because the hv rows simulate the core's extraction and a schematic slip alone would no longer reach them.

## Bench run lengths

CI must run both the 1.2 V and the 3.3 V driver within 30 minutes and 200 CPU-minutes, so the long benches were shortened where the figure does not need the length. No row, corner or sample was dropped. Each changed bench was run on the three extracted blocks at the five corners, once with the decks as they stood before the change and once with the new decks, by one `signoff sim signoff/adc_driver.toml BENCH --corner C -j 1` command for each bench and corner (offset, cmrr and psrr with their 30 samples, vocm and vocm_thd at both ends). top_thd runs the same tran deck, so it was run the same way in the top's configuration at its three corners. The times below are the CPU time (user plus system) of each command divided by its runs, and they include about 2 s of extraction and set-up for each command.

- **Rest benches (op, offset, vocm).** A transient of 5 us at a 50 ns step replaces 20 us at 10 ns, and the rest window is 4 to 5 us. The figures are printed only if the rest window agrees with the microsecond before it, within 1 uV in the levels and 0.1 uA in the supply current, so a state that still moves prints no figure and its row fails. We also started the driver with every node at zero (`uic`) at the five corners. The output common mode and the supply current reached their final values to seven digits within 1 us, and so did the differential output of a mismatch sample at tt (0.25 mV). With its windows moved to 0.05 to 0.15 us after such a start, the offset bench printed no figure.
- **cmrr and psrr.** The transient that the operating point is checked against is 5 us at 50 ns, with the same rest window. The check itself is unchanged.
- **THD benches (tran and vocm_thd).** One period after a 2 us lead at a 10 ns step replaces five periods after a 10 us lead at 2 ns. From 0.2 us on, the output repeats from one period to the next within 1 nV (tran at the five corners, vocm_thd at both ends at ss_hot, ff_cold and ff_hot), and on every 2 ns record each single period gives the THD of all five within 0.0001 dB. The deck writes no record unless the window closes on itself within 1 uV. It closed within 8.2 nV in every run below.
- **Window mark.** ngspice puts no time point at a transient's start time, so linearize extrapolated the first sample of the window, by 3 uV on the source at a 10 ns step. That one sample moved THD by up to 0.002 dB and raised HD2 by several dB. A PWL source with a corner at 2 us now puts a time point at the window's start.
- **Model bench tone.** The transistors' and the model's 100 kHz tone run one period after a 2 us lead at a 2 ns step, with the same window mark, in place of five periods after a 10 us lead. The bench refuses a record whose period does not close on itself within 1 uV. With the hv core drawn, the five-period transistor tone had become the longest single simulation of CI (table below).
- **startup.** 20 us in place of 50 us, with the rest window from 15 to 20 us. A start-up that meets the 10 us row has settled by 14.75 us, and one that never comes to rest reads the run length of 20 us, which still fails the row.

tran.sp now takes its output amplitude as `vout_pp` (1 V peak to peak by default), and vocm.sp and vocm_thd.sp take the ends of the vocm range from `vocm_margin` in each variant's bench fixture. For the 1.2 V driver the levels are the same as before.

Offset sigma over the 30 samples:

| Corner | Before (mV) | After (mV) | Largest change of a sample (nV) | CPU per run before (s) | After (s) |
|---|---|---|---|---|---|
| tt | 1.09070 | 1.09070 | 4 | 12.8 | 1.8 |
| ss_cold | 1.13776 | 1.13776 | 4 | 12.3 | 1.9 |
| ss_hot | 1.07240 | 1.07240 | 4 | 12.0 | 1.8 |
| ff_cold | 1.09588 | 1.09588 | 4 | 13.6 | 1.8 |
| ff_hot | 1.02347 | 1.02347 | 4 | 13.8 | 2.1 |

CMRR and PSRR, the worst of the 30 samples. Every sample is equal before and after to all ten printed digits. Only tt is a row, and the other corners were run to check that the shorter transient holds there too.

| Corner | CMRR before (dB) | CMRR after (dB) | CPU per run before (s) | After (s) | PSRR before (dB) | PSRR after (dB) | CPU per run before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 54.835 | 54.835 | 14.9 | 2.5 | 61.025 | 61.025 | 14.0 | 2.7 |
| ss_cold | 54.547 | 54.547 | 14.9 | 2.7 | 60.989 | 60.989 | 13.9 | 2.7 |
| ss_hot | 54.691 | 54.691 | 14.2 | 3.2 | 60.873 | 60.873 | 13.8 | 2.9 |
| ff_cold | 55.076 | 55.076 | 14.3 | 2.8 | 61.252 | 61.252 | 13.2 | 2.7 |
| ff_hot | 55.239 | 55.239 | 15.1 | 3.8 | 61.163 | 61.163 | 14.6 | 3.3 |

THD and gain (tran):

| Corner | THD before (dBc) | THD after (dBc) | Gain before | Gain after | CPU per run before (s) | After (s) |
|---|---|---|---|---|---|---|
| tt | -80.6441 | -80.6446 | 3.93405 | 3.93405 | 176.2 | 11.4 |
| ss_cold | -79.4878 | -79.4881 | 4.10788 | 4.10788 | 190.5 | 13.7 |
| ss_hot | -73.3352 | -73.3349 | 4.10918 | 4.10918 | 179.1 | 13.2 |
| ff_cold | -84.2599 | -84.2608 | 3.74508 | 3.74508 | 176.6 | 12.8 |
| ff_hot | -80.2350 | -80.2352 | 3.74505 | 3.74505 | 176.0 | 14.1 |

THD with vocm driven (vocm_thd). At ss_cold and ss_hot both ends are VDD/2 and read the same.

| Corner | vocm | THD before (dBc) | THD after (dBc) | CPU per run before (s) | After (s) |
|---|---|---|---|---|---|
| tt | 0.54 V | -80.7204 | -80.7207 | 170.8 | 10.6 |
| tt | 0.66 V | -79.1076 | -79.1079 | | |
| ss_cold | 0.54 V | -79.4794 | -79.4797 | 179.8 | 11.4 |
| ss_hot | 0.54 V | -73.3390 | -73.3387 | 164.3 | 10.9 |
| ff_cold | 0.54 V | -84.1121 | -84.1131 | 228.4 | 12.5 |
| ff_cold | 0.78 V | -81.2820 | -81.2826 | | |
| ff_hot | 0.54 V | -77.4123 | -77.4122 | 187.9 | 11.2 |
| ff_hot | 0.78 V | -76.6634 | -76.6634 | | |

Model bench at tt, on the three extracted blocks of each variant. The first two columns are the transistor tone alone, run as a copy of the bench's own deck with ngspice on one otherwise idle core; the others are the bench's printout (`signoff sim CONFIG model --corner tt`, before in the CI run on the commit before the change, after by hand).

| Variant | Transistor HD3, five periods (dBc) | One period (dBc) | CPU of the tone, before (s) | After (s) | hd3_err_db before | After |
|---|---|---|---|---|---|---|
| 1.2 V | -80.648 | -80.648 | 326 | 71 | +1.07081 | +1.07082 |
| 3.3 V | -121.845 | -121.850 | 516 | 119 | +0.47114 | +0.47007 |

A 10 ns step, as in the THD benches, read -122.001 dBc on the 3.3 V tone, 0.16 dB from the five-period record, where HD3 is about 0.4 uV on a 0.5 V peak, so the model bench keeps 2 ns.

THD of the whole extracted top (top_thd):

| Corner | THD before (dBc) | THD after (dBc) | CPU per run before (s) | After (s) |
|---|---|---|---|---|
| tt | -80.6441 | -80.6446 | 163.6 | 12.9 |
| ss_hot | -73.3352 | -73.3349 | 160.7 | 14.8 |
| ff_hot | -80.2350 | -80.2352 | 167.8 | 15.2 |

Output common mode against a driven vocm (vocm):

| Corner | vocm | Before (mV) | After (mV) | CPU per run before (s) | After (s) |
|---|---|---|---|---|---|
| tt | 0.54 V | 3.99455 | 3.99455 | 11.9 | 3.0 |
| tt | 0.66 V | 1.84035 | 1.84035 | | |
| ss_cold | 0.54 V | 4.15399 | 4.15399 | 12.8 | 3.2 |
| ss_hot | 0.54 V | 5.56887 | 5.56887 | 12.8 | 3.5 |
| ff_cold | 0.54 V | 2.93514 | 2.93514 | 13.7 | 2.7 |
| ff_cold | 0.78 V | -0.61194 | -0.61194 | | |
| ff_hot | 0.54 V | 4.54962 | 4.54962 | 12.1 | 2.5 |
| ff_hot | 0.78 V | 0.317526 | 0.317526 | | |

Rest point (op):

| Corner | Supply before (mA) | Supply after (mA) | Output CM error before (mV) | After (mV) | CPU per run before (s) | After (s) |
|---|---|---|---|---|---|---|
| tt | 1.006896 | 1.006896 | 2.47492 | 2.47492 | 14.7 | 3.9 |
| ss_cold | 0.945770 | 0.945770 | 3.79255 | 3.79255 | 15.6 | 3.9 |
| ss_hot | 1.012388 | 1.012389 | 4.98932 | 4.98933 | 13.5 | 5.0 |
| ff_cold | 1.005440 | 1.005440 | 0.825281 | 0.825280 | 13.6 | 4.3 |
| ff_hot | 1.066454 | 1.066453 | 1.83817 | 1.83817 | 14.9 | 4.4 |

Start-up settling (startup):

| Corner | Before (us) | After (us) | CPU per run before (s) | After (s) |
|---|---|---|---|---|
| tt | 0.17481 | 0.17481 | 39.5 | 19.9 |
| ss_cold | 0.16609 | 0.16609 | 39.9 | 18.6 |
| ss_hot | 0.16563 | 0.16563 | 39.6 | 19.5 |
| ff_cold | 0.18119 | 0.18119 | 38.3 | 17.2 |
| ff_hot | 0.18118 | 0.18118 | 39.5 | 18.0 |

The rest figures agree to the rounding of the old decks' prints. Those printed through `.meas` with six significant digits (3.99455 mV, which signoff rounds to 3.9945), while the new decks keep seven (3.994553, rounded to 3.9946). That is why the vocm error at tt and the output CM error at ss_cold change in their fifth digit, single offset samples by up to 4 nV, and the supply current by 1 nA in its seventh digit. THD moved by up to 0.0010 dB (ff_cold, vocm at 0.54 V), which is one unit of the last digit that the bench prints (-84.112 against -84.113 dBc) and 1/7000 of the narrowest margin (7.3 dB at ss_hot). The 2 ns records give the same THD over any of their single periods, so the lead and the window change nothing, and the move comes from the step. We kept 10 ns. HD2 is no row and lies at -146 to -155 dBc, partly at the 10 ns step's own floor, so it now tells the top from the driver less clearly than at 2 ns (-148.3 against -151.8 dBc at tt, where it was -150.0 against -157.2).

Over one full spec check of the driver (offset 150 runs, cmrr and psrr 30 each at tt, tran, op and startup at the five corners, vocm and vocm_thd at both ends, and the reruns of op for F1 and of vocm for F5), these runs add up to about 6,150 core-seconds before and 810 after, a saving of about 5,350. top_thd saves about 450 more in the top's configuration. A whole `signoff run signoff/adc_driver.toml -j 3` with the new rest, cmrr, psrr and startup decks and the 10 ns THD decks (before the window mark and the closure check were added) ended SIGNOFF PASS with every row at its README figure, and used 1,767 CPU-seconds in 668 s, faults included.

The lead, the rest window and the closure limit were measured on the 1.2 V driver. The 3.3 V rows run the same decks (tran with `vout_pp` of 4), and there a bench that has not settled prints no figure or writes no record, so its row fails rather than passing on an unsettled output.

## CI budget

CI must finish within 30 minutes on this 8-core machine and stay under 200 CPU-minutes, so that a 2-core machine still ends inside CI's 120 minutes. `.ci/run` prints each stage's wall and CPU time (user plus system). The figures below are from the clean-clone run named in the README (2026-12-26, on 3d39595, the machine otherwise idle). The eight configurations run at once, and the tests and kit rules run beside them, so their wall times overlap.

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| Python environment | 24 | 24 |
| lv tables (14, sg13_lv) | 163 | 1200 |
| hv tables (14, sg13_hv, Vgs 0 to 2.0 V) | 161 | 1158 |
| Layout of the four lv and two hv cells | 4 | 4 |
| Model | 1 | 1 |
| Tests (476), beside the sign-off runs | 250 | 467 |
| `signoff run`, 1.2 V driver with F1, F2 and F5 | 815 | 2695 |
| `signoff run`, 3.3 V driver with F6, on the three extractions | 977 | 4419 |
| `signoff run`, top with F4 | 109 | 106 |
| `signoff run`, lv core with F3 | 85 | 51 |
| `signoff run`, hv core with F7 | 93 | 65 |
| `signoff run`, lv bias | 54 | 30 |
| `signoff run`, hv bias | 54 | 30 |
| `signoff run`, gain network | 57 | 39 |
| In all | 1331 | 9972 |

The same machine took 1.5 times the CPU time of the earlier run for the same tables (1200 against 805 s for the lv tables), so the stages compare only within one run. The 3.3 V driver on its extractions used 4419 CPU-seconds, against 498 on its schematic: the extracted core holds each finger as a device of its own, 622 MOS device lines where the schematics of the bias and core have 53.

The first clean-clone run with the hv core drawn (26c992f) took 1828 s and 12491 s of CPU, over the 30 minutes. Its longest single simulation was the model bench's five-period transistor tone at a 2 ns step, 795 s of wall on the 3.3 V driver and 650 s on the 1.2 V driver, which left one core busy for the last two minutes of the run, and the tests ran alone before the sign-off runs started. The model bench now records one period after a 2 us lead (section "Bench run lengths"), and the tests and kit rules run beside the sign-off runs. On 2 cores the work of the run above comes to about 83 minutes.
