# Design notes

The circuit follows the architecture's five blocks. Where the design moved away from the plan, the change and its reason are below. Figures are from the schematic, in the `signoff run` recorded in the README unless another run is named.

## Changes to the plan

- **PMOS current sources at L 1.04 um.** The vbp diode, both tails and the stage-2 loads share one PMOS unit (W 4.8 um, L 1.04 um, gm/ID 12 at 4 uA). At L 0.52 um the stage-1 tail's output conductance closed a positive common-mode loop through the feedback network and the pair's sources, of gain above 1 at ss_cold (see the failures note).
- **Common-mode loop broken at the outputs.** The loop bench injects the CM signal in phase between the stage-2 outputs and their loads, and not at the error amplifier's vcs input. A break at vcs or vcmfb leaves the inner loop through the input pair closed, and its Tian loop gain then holds a right-half-plane pole. The output break encloses both loops.
- **Error amplifier at 60 uA.** Each error-amplifier diode is three NMOS units, and the mirror ratio to each stage-1 load is 1:3 instead of 1:9. This keeps the pole at vcmfb, which carries 18 load gates, well above the CM crossover near 30 MHz. The plan budgeted 50 uA for the error amplifier.
- **Sense bypass capacitors.** cap_cmim capacitors of 200 fF from each output to vcs, and 81 fF from vcs to vss, hold the 0.7 sense ratio at high frequency. Without them the 40 kohm sense node added a pole near the CM crossover.
- **Rz of 1.6 kohm.** The nulling resistor is well above 1/gm2 (about 280 ohm), which puts a left-half-plane zero near 90 MHz. It raised the margins from 71 to 80 degrees (DM) and from 50 to 65 degrees (CM) at tt.
- **Bias reference without its own cascode.** The reference is a plain NMOS diode under a 20 kohm rppd resistor, and the cascode gate of the mirror is taken from the top of the resistor. Vgs of the diode at ff_hot (0.31 V) cannot hold two devices in saturation.
- **DC gain near 50 dB.** The plan asked for 60 dB at ss_hot, with A1 near 35 dB. The tables give NMOS gds/ID of 0.32 to 0.38 per volt at gm/ID 10 to 12 even at L 1.04 um, so A1 is 27.5 dB and A2 23 dB. The THD row still holds with 10 dB of margin at ss_hot, because the second stage's open-loop HD3 is about -42 dBc and Cc encloses it.
- **Stage-1 loads of 28 um2 a side.** The noise budget asked for 30 um2. The loads are nine NMOS units of 3.12 um by 1.04 um. The noise row reads 213 uVrms at ss_hot against 250.

## Device units

| Unit | Type | W (um) | L (um) | Current | gm/ID | Used in |
|---|---|---|---|---|---|---|
| NMOS unit | sg13_lv_nmos | 3.12 | 1.04 | 10 uA | 12 | bias mirror, stage-1 loads (9 a side), error-amplifier diodes (3 each), stage-2 drivers (30 a side) |
| PMOS unit | sg13_lv_pmos | 4.8 | 1.04 | 4 uA | 12 | vbp diode (5), stage-1 tail (45), error-amplifier tail (15), stage-2 loads (75 a side) |
| Input device | sg13_lv_pmos | 26.08, 4 fingers | 0.52 | 22.5 uA | 15 | four a side in stage 1 |

Matched devices (the input pair, the stage-1 loads and the error-amplifier diodes) are repeated instances. The current-source groups and the stage-2 devices are one kit device each with `m=`, which draws one mismatch sample for the group, scaled by its whole area.

## Open points

- The error-amplifier tail has 50 mV above Vdsat at ss_cold (make headroom), short of the plan's 0.2 V of |Vds|.
- The CM loop bench breaks the loop between the stage-2 outputs and their loads, inside ota_core. Once ota_core is extracted as one netlist, that break is no longer reachable from its ports, and the bench will need another way in.
