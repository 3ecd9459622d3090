# ADC driver, IHP SG13G2, datasheet

The driver is a fully differential amplifier with a gain of +4 from the source, (outp - outn) = 4 (inp - inn), closed by an inverting resistor network, from a source of 1 kohm per side into a 2 pF differential ADC input, with its output common mode at half the supply. A two-stage Miller OTA (PMOS input pair over NMOS loads, NMOS common-source second stage with Cc and Rz) is closed by on-chip rppd resistors of 1 kohm in and 8 kohm in feedback. A continuous-time CMFB senses the outputs through rhigh dividers and sets the first stage's loads. Every device is sg13_lv, sized by gm/ID from stochastic look-up tables that give each device's spread before the circuit is simulated. It holds THD below -73 dBc at 1 Vppd and 100 kHz at every corner from 1.08 to 1.32 V and -40 to 105 C.

## Pins

The pins lie on metal in the top cell `adc_driver` (`layout/adc_driver.py`, with its LEF abstract `build/lef/adc_driver.lef`). Places are in um from the cell's lower-left corner; the cell is 168.23 um by 113.40 um.

| Pin | Direction | Description | Metal | Place (x1, y1 to x2, y2) |
|---|---|---|---|---|
| inp | input | differential input, through the source's 1 kohm per side, at a 0.25 V common mode | Metal3 | bottom edge, 57.33, 0 to 57.77, 11.74 |
| inn | input | the other side of the input | Metal3 | bottom edge, 59.95, 0 to 60.95, 11.74 |
| outp | output | differential output into 2 pF, in phase with inp, common mode at vocm | Metal4 | top edge, 2.10, 90.20 to 2.90, 113.40 |
| outn | output | the other side of the output | Metal4 | top edge, 115.10, 90.20 to 115.90, 113.40 |
| vocm | analog input | output common mode, 0.54 V to VDD - 0.54 V; left open it rests at VDD/2 | Metal3 | right edge, 167.23, 65.47 to 168.23, 65.97 |
| pd | CMOS input | high powers the driver down, low runs it | Metal3 | bottom edge, 162.90, 0 to 163.50, 1.00 |
| iref | input | 10 uA reference current, sunk by the driver | Metal3 | bottom edge, 122.70, 0 to 123.50, 1.00 |
| vdd | supply | 1.08 to 1.32 V | Metal5 | strap across the cell, 0, 71.70 to 168.23, 73.70 |
| vss | supply | ground | Metal5 | strap across the cell, 0, 0 to 168.23, 3.00 |

The LEF puts every other piece of metal under an obstruction, Metal1 to TopMetal1. The xschem symbol `cells/adc_driver.sym` has the subcircuit's pins in the order `inp inn outp outn vocm pd iref vdd vss`.

## Conditions

Figures hold at the five corners of the specification, on the kit's sg13_lv devices, rppd and rhigh resistors and cap_cmim capacitors:

| Corner | Devices | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ss_hot | slow | 1.08 V | 105 C | wcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |
| ff_hot | fast | 1.32 V | 105 C | bcs |

## Performance

Every row below comes from the run of `bash .ci/run` on a clean clone named in the README, on the three drawn blocks (capacitance extractions of the bias, the OTA core and the gain network by Magic); the model row comes from the model bench in the same run. Min and max are over the five corners, and typ is tt.

| Row | Limit | Min | Typ | Max | Worst corner | Source |
|---|---|---|---|---|---|---|
| Gain from the source at 100 kHz, typical | 3.9 to 4.1 | | 3.934 | | tt only | extracted |
| Gain from the source at 100 kHz, resistor spread | 3.6 to 4.4 | 3.745 | 3.934 | 4.109 | ff_hot | extracted |
| Closed-loop -3 dB bandwidth | 8 MHz min | 20.7 MHz | 29.9 MHz | 46.1 MHz | ss_hot | extracted |
| THD at 100 kHz, 1 Vppd out | -66 dBc max | -84.3 dBc | -80.6 dBc | -73.3 dBc | ss_hot | extracted |
| THD at 100 kHz, 1 Vppd out, whole extracted top | -66 dBc max | -80.6 dBc | -80.6 dBc | -73.3 dBc | ss_hot, of tt, ss_hot and ff_hot | extracted top |
| Output noise, 1 kHz to 10 MHz | 250 uVrms max | 143 uVrms | 176 uVrms | 212 uVrms | ss_hot | extracted |
| Input offset sigma, 30 samples | 3 mV max | 1.02 mV | 1.09 mV | 1.14 mV | ss_cold | extracted |
| CMRR at 10 kHz, referred to the gain of 4, 30 samples | 50 dB min | 54.8 dB | | 89.9 dB | tt only, worst sample | extracted |
| PSRR at 100 kHz, referred to the gain of 4, 30 samples | 50 dB min | 61.0 dB | | 95.9 dB | tt only, worst sample | extracted |
| Phase margin, differential loop | 55 deg min | 75.6 deg | 81.6 deg | 87.2 deg | ff_hot | extracted |
| Phase margin, common-mode loop | 45 deg min | 66.3 deg | 69.5 deg | 73.1 deg | ff_hot | extracted |
| Output CM minus VDD/2, vocm open | within 25 mV | 0.8 mV | 2.5 mV | 5.0 mV | ss_hot | extracted |
| Start-up settling after a 5 us supply ramp | 10 us max | 0.17 us | 0.17 us | 0.18 us | ff_cold | extracted |
| Supply current | 1.8 mA max | | 1.007 mA | | tt only | extracted |
| Model HD3 minus transistor HD3 | within 3 dB | | +1.07 dB | | tt only | model and extracted |
| Open-loop DC gain (stretch, unmet) | 66 dB min | 48.4 dB | 50.4 dB | 51.8 dB | ff_hot | extracted |
| First-stage gain, ngspice minus table mean (stretch) | within 3 dB | | -0.29 dB | | tt only, 30 samples | tables and extracted |

The top's THD row is judged at tt, ss_hot and ff_hot, in the top's own configuration. Every row above runs with vocm open and pd low; the modes' rows follow in their own section.

## Modes

The driver has two mode pins. vocm sets the output common mode: it is the tap between the upper ten and the lower ten rhigh units of the CMFB's reference divider, so the error amplifier compares half the output common mode with half of vocm. Left open, the pin rests at VDD/2 behind about 105 kohm at tt (five units in parallel, 66 to 152 kohm over the corners, schematic figures from the kit's rhigh model). pd powers the driver down when high: one transistor-level inverter in the bias drives a transmission gate that opens the iref pin, and switches that pull vbp to vdd, the bias's mirror gate and the first stage's outputs to vss, and open the top of the reference divider. In power-down the outputs are undriven and sit near the source's common mode through the network, and an open vocm falls towards vss.

| Pin | Level | Range |
|---|---|---|
| vocm | analog, driven or open | 0.54 V to VDD - 0.54 V (VDD/2 alone at 1.08 V); open: VDD/2 |
| pd | CMOS, rail to rail | high (VDD) powers down, low (vss) runs; one minimum inverter, so its threshold lies near VDD/2; the threshold is not characterised |

Every row below comes from the same CI run as the performance table, on the three drawn blocks. The power-down rows feed iref from a PMOS mirror on vdd and count its output current with the driver's supply current; the mirror's own diode branch is not counted.

| Row | Limit | Min | Typ | Max | Worst corner | Source |
|---|---|---|---|---|---|---|
| Output CM minus vocm, vocm at 0.54 V and VDD - 0.54 V | within 25 mV | -0.6 mV | 4.0 mV (0.54 V), 1.8 mV (0.66 V) | 5.6 mV | ss_hot | extracted |
| THD at 100 kHz and 1 Vppd, vocm at both ends | -66 dBc max | -84.1 dBc | -80.7 dBc (0.54 V), -79.1 dBc (0.66 V) | -73.3 dBc | ss_hot | extracted |
| Supply current in power-down | 1 uA max at tt, 20 uA max | 0.00007 uA | 0.0047 uA | 0.64 uA | ff_hot | extracted |
| Wake, the later of two wakes, to within 122 uV of the final output | 5 us max | 0.18 us | 0.21 us | 0.25 us | ss_hot | extracted |
| Settling of a -0.4 V to +0.4 V output step, to within 122 uV | 100 ns max | 35.8 ns | 52.7 ns | 74.0 ns | ss_hot | extracted |

The wake bench feeds a DC input of 0.1 V between the sources, which gives 0.4 V out at the nominal gain of 4 (0.375 to 0.411 V over the resistor corners); the figure is the time from pd falling until the differential output stays within 122 uV of its final value. The first wake of the same run settles to the same value. With pd low the transmission gate adds up to 9 mV to the iref pin's voltage (ss_cold at 1.08 V, a DC run of the bias schematic), which the chip's reference mirror must allow for: it keeps 0.399 V across it there.

![Wake from power-down at tt and ss_hot](wake.png)

![Settling error after a full-scale step at tt and ss_hot](settling.png)

## Blocks and areas

| Block | Size | Area | Budget | Its own row, as drawn and extracted |
|---|---|---|---|---|
| ota_core | 161.1 um by 82.9 um | 13355 um2 | | open-loop unity-gain frequency into 2 pF alone: 147.3 MHz at tt, 111.1 MHz at ff_hot (80 MHz min) |
| bias | 49.2 um by 24.0 um | 1181.5 um2 | 2000 um2 | stage-1 tail replica current: 180.8 uA at tt, 168.2 uA at ss_cold, 192.2 uA at ff_hot (162 to 198 uA) |
| gain_network | 60.4 um by 13.3 um | 800.4 um2 | 1500 um2 | sigma of the two sides' Rf/Rin difference over 30 samples: 0.715 % (0.8 % max) |
| adc_driver (top) | 168.2 um by 113.4 um | 19077 um2 | 20000 um2 | THD as above |

Each block and the top pass DRC and LVS in their own configurations.

![The placed top, adc_driver](adc_driver_layout.png)

## Curves

All curves are from the three extracted blocks unless the legend says model, drawn by `make plots` (closed loop, loop gain, spectrum, offset, wake and settling), `make dynamic-range` and `doc/plot_lutgain.py`.

![Closed-loop response at tt and ss_hot](closed_loop.png)

![Loop gain and phase of both loops at ff_hot](loop_gain.png)

![Output spectrum at 1 Vppd and 100 kHz](spectrum.png)

![THD and SNR against output amplitude](dynamic_range.png)

The sweep runs the fitted model at 100 kHz from 10 mVppd to 2.5 Vppd at tt and ss_hot, the corner with the worst THD. SNR is the model's output amplitude over the output noise of the noise bench's .noise run at the same corner (1 kHz to 10 MHz, 176 uVrms at tt and 212 uVrms at ss_hot), not a noise simulation of the model. By the model, THD meets the noise near 1.45 Vppd at tt (both about -69 dB) and near 1.3 Vppd at ss_hot (about -67 dB). The circles are transistor runs of the three extracted blocks at 0.1, 1 and 2 Vppd. The model agrees within 1.1 dB at 1 Vppd, reads 1 to 3 dB low at 0.1 Vppd, where both lie below -115 dBc, and reads 9 dB (tt) and 18 dB (ss_hot) low at 2 Vppd, because the transistors start to compress before the model's limit, which is set by the ends of the DC sweep. Above about 1.5 Vppd the model's THD is therefore optimistic.

![Offset over 30 mismatch samples at tt](offset_histogram.png)

![First-stage gain, table prediction against ngspice](lutgain.png)

The table tool predicts the first-stage gain with each device's spread and the stage current drawn from its mirror chain. At tt it reads 27.46 dB with a sigma of 0.018 dB against 27.21 dB and 0.023 dB from 30 ngspice mismatch samples of the extracted core. The mean holds within 1 dB at every corner. The sigma is within 20 % only at ss_cold and ff_cold, because the tables hold no resistor or CMFB mismatch (design notes, "Spread of the table prediction").

![The drawn OTA core](layout.png)

## Behavioural model

`model/adc_driver.va` (OpenVAF, `make model`) follows the core: a first stage of transconductance gm1 and output conductance g1 with an input offset, a second stage whose input is limited softly (vlim) and then bent by a cubic (k3), with gm2 into g2 and Cc with Rz from its output back to its input. An ideal loop inside the model holds the output common mode. The model bench fits it at the corner from the transistors' loaded open loop (gain, unity-gain frequency and margin) and from a slow DC sweep of the closed loop (swing and static third harmonic at 0.35 of the swing), never at the 100 kHz, 1 Vppd point where it is compared.

The fitted figures at tt and ss_hot, from `make dynamic-range` (run on 2026-12-25 on the three extracted blocks), which runs the model bench at both corners, are below. The transistors' open-loop figures are those of the loaded core, with the network on the outputs and the loop broken at gp and gn.

| Figure | tt, transistors | tt, model | ss_hot, transistors | ss_hot, model |
|---|---|---|---|---|
| Open-loop gain | 50.40 dB | 50.40 dB | 48.64 dB | 48.64 dB |
| Open-loop unity-gain frequency | 138.0 MHz | 138.0 MHz | 106.1 MHz | 106.1 MHz |
| Open-loop margin | 52.5 deg | 52.5 deg | 58.2 deg | 58.2 deg |
| Static HD3 at 0.35 of the swing | -84.99 dBc | -84.98 dBc | -81.46 dBc | -81.46 dBc |
| Swing, half the differential range | 1.144 V | 1.144 V | 1.011 V | 1.011 V |
| HD3 at 100 kHz, 1 Vppd | -80.64 dBc | -79.57 dBc | -73.38 dBc | -73.60 dBc |

| Parameter | tt | ss_hot |
|---|---|---|
| gm1 | 1.396 mS | 1.079 mS |
| g1 | 58.2 uS | 56.8 uS |
| c1 | 1.10 pF | 1.31 pF |
| vlim | 38.7 mV | 34.3 mV |
| k3 | 188 /V2 | 215 /V2 |
| gm2, g2, Cc, Rz (held) | 3.67 mS, 166 uS, 1.5 pF, 1.6 kohm | same |

## Logic

The driver has no synthesised logic and no trim, clock or register. pd drives one transistor-level inverter in the bias and the power-down switches.
