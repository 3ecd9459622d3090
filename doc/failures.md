# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from the schematic.

## Common-mode loop at 20 degrees

The first CMFB had a phase margin of about 20 degrees at tt (loop bench, CM broken at vcmfb). The sense node vcs sits behind about 40 kohm of rhigh, and the error amplifier's gate put a pole near the 30 MHz crossover. A second pole came from vcmfb, which carried the gates of 18 stage-1 load units from a single diode unit. We added cap_cmim bypass capacitors across the sense divider at the same 0.7 ratio and made each error-amplifier diode three units (60 uA tail, mirror ratio 1:3). The margin rose to about 50 degrees.

## Both loops short of target margin

With Rz near 1/gm2 (about 550 ohm), the DM margin was 71 degrees and the CM margin 50 degrees at tt. Raising Rz to 1.6 kohm moved the Miller zero into the left half plane near 90 MHz and gave 80 and 65 degrees, with the smallest CM margin 60 degrees at ff_hot.

## Positive inner common-mode loop at ss

At ss_cold the CM loop gain, broken at vcmfb, came out negative at DC (-152). The output CM returns through the feedback network to the input pair at a fifth of its size, lifts the tail node, and through the tail's output conductance cuts the stage-1 current. With a PMOS tail of L 0.52 um at 0.26 V across it, this inner loop had a gain above 1, so the loop broken at vcmfb held a right-half-plane pole. An ideal tail removed it, which confirmed the cause. All PMOS current sources (the vbp diode, both tails and the stage-2 loads) moved to L 1.04 um, and the CM loop is now broken at the outputs, where it encloses the inner loop as well as the CMFB.

## One stage-2 load left at the old size

After the PMOS sources moved to L 1.04 um, one stage-2 load was still at the old size. The tran bench showed HD2 at -81 dBc, where a symmetric circuit gives none. Both loads are now the same device, and HD2 fell below -200 dBc.

## Reference cascode in triode at ff_hot

The first bias cell had a cascode on the reference diode as well, with mb0's gate on the cascode's drain. Its headroom printout (make headroom) showed the reference cascode at 16 mV above Vdsat at tt and 82 mV into triode at ff_hot. The two devices must share Vgs(mb0), which is only 0.31 V at ff_hot, against two saturation voltages of about 0.17 V each. The reference is now a plain diode, and only the mirror device mb1 is cascoded, with its cascode gate one I*R above the diode. The worst margin of the whole amplifier is now 55 mV (error-amplifier tail at ss_cold), and the bias current is 18.7 uA at tt against 20 uA drawn, from the Vds difference between mb0 and mb1.

## Error-amplifier tail at 50 mV above Vdsat

The headroom printout (benches/run_corner.py with benches/headroom.sp at ss_cold) showed the CMFB error amplifier's tail at |Vds| 0.18 V, 50 mV above Vdsat. Its sources sat at vcs plus a PMOS Vgs of 0.52 V, with vcs at 0.7 of the output CM. The sense divider now takes half of the output CM (six units a side down to vcs, three to vss) and vref is 0.25 VDD. The tail has 153 mV at ss_cold and the pair still has 240 mV.

## Stage-1 loads at 71 mV above Vdsat at ff_hot

With the stage-2 drivers at the load density, o1 rested 32 mV below vcmfb at ff_hot, because the drivers sit at a higher Vds and carried less current a unit once 35 uA a side leaves through the network. The loads then had 71 mV. Doubling the width of the loads and of the error-amplifier diodes, to keep their shared density, gave the loads 101 mV but left the diodes at 70 mV, since a diode's margin shrinks with its density. The loads and diodes went back to one unit, and the stage-2 drivers became denser instead. With 18 driver units and 90 PMOS load units (360 uA a side) the loads reached 130 mV, but THD at ss_hot fell from -76.0 to -71.1 dBc, because the denser drivers lose headroom at the bottom of the swing. 24 driver units give the loads 119 mV at ff_hot and THD of -73.7 dBc at ss_hot (schematic, run_corner at each corner).

## Bias mirror at 65 mV above Vdsat at ff_hot

The cascoded mirror device mb1 had 65 mV at ff_hot, where the 20 kohm cascode resistor drops only 0.2 V less its bcs spread. The resistor is now 26 kohm. mb1 has 111 mV at ff_hot and the cascode mb1c keeps 113 mV at ss_cold.

## Bias cascode at 91 mV above Vdsat at ss_hot

With the 26 kohm resistor, `make headroom` then put the cascode mb1c at 90.6 mV at ss_hot, where the wcs resistor drops 0.29 V and vbp sits only 0.59 V above ground, while mb1 had 101 mV at ff_hot and 1.08 V. The two share one window, and the resistor alone cannot move margin to one without taking it from the other. Two units of mb0 and four of mb1 (a lower Vdsat for both) were tried first: the reference diode's own margin fell to 70 mV at ff_hot, since a diode's margin shrinks with its density. The cascode went to four units at gm/ID 23 instead, which lowers its Vdsat at ss_hot by 10 mV, and the resistor to 21.6 kohm (166 um). mb1c keeps 103.3 mV at ss_hot and mb1 106.8 mV at ff_hot and 1.08 V (`make headroom`, schematic).

## Open-loop DC gain, three attempts at the stretch row

The stretch row asks for 66 dB of loaded open-loop gain. The design reads 49.7 dB at tt and 47.7 dB at ff_hot (loop bench, schematic, run_corner). Each attempt below changed one block in a scratch copy and ran the loop bench at tt and ff_hot.

| Attempt | Change | A0 at tt | A0 at ff_hot | Cost |
|---|---|---|---|---|
| 1 | stage-2 drivers and PMOS loads at L 2.08 um, W doubled | 51.1 dB | 48.8 dB | PM DM 64 deg at ff_hot (was 76) |
| 2 | stage-1 loads and error-amplifier diodes at L 2.08 um, W doubled | 50.8 dB | 48.9 dB | PM CM 38.6 deg at ff_hot, below the 45 deg row |
| 3 | input pair at twice the width, same current | 51.4 dB | 49.2 dB | PM DM 66 deg at ff_hot |

None comes within 15 dB of the row, and each costs phase margin, so the design keeps its sizes. The analysis is in the design notes. The row stays printed as unmet.

## Stage-2 HD3 bench stopped on "timestep too small"

`make stage2-hd3` stopped at ss_hot on "timestep too small" at o1n, 80 ps into its first transient, after the stage-2 resizing. The resizing to 24 driver units let ss_hot run, but after the bias resistor went to 22 kohm the same stop came back at ff_cold. Gear or trapezoidal integration, a tighter charge tolerance, a smaller step ceiling and maxord 2 all stopped at the same point, and so did gmin at 1e-15. A 1 Tohm shunt on every node (`.option rshunt=1e12`) let the failing ff_cold run through. Removing the bench's estimated wire loads alone also let it run; with the loads removed, the five corners gave the same HD3 to four digits with and without the shunt (tt -45.28, ss_cold -42.94, ss_hot -40.43, ff_cold -47.23, ff_hot -47.20 dBc). The bench keeps both: the shunt against the next stop, and no wire loads, which the extracted core carries instead.

## Predicted sigma of the first-stage gain, three attempts

The table prediction read the first-stage gain's sigma at 0.0033 dB at tt, against 0.0230 dB over 30 ngspice mismatch samples of the extracted core (lutgain bench). Each attempt below changed the table tool only.

| Attempt | Change | Predicted sigma at tt | Other corners |
|---|---|---|---|
| 1 | gm/ID and gds/ID drawn at fixed Vgs, scaled by the mean current | 0.0241 dB | 0.020 to 0.028 dB, by chance: a device's own threshold mismatch does not change its gm/ID at a fixed current in either stage, so the option was removed |
| 2 | stage current drawn once from the mirror chain, every device moved with it | 0.0178 dB | within 20 % at ss_cold and ff_cold, 2.1 and 5.7 times low at ff_hot and ss_hot |
| 3 | as 2, with the pair at its resting |Vds| of 0.375 V in place of the 0.4 V intent | 0.0212 dB | not kept, because it moves the pair's width in the sizing report away from the netlist |

Attempt 2 stands. What is left at the hot corners comes from the pair's gate common mode, which follows the output common mode through the network, so the CMFB's and the resistors' mismatch move the pair's |Vds|. The tables hold neither, and the stretch row on the sigma ratio stays printed as unmet.

## Model 9 dB optimistic at ss_hot

The first model fit matched the cubic of a fifth-order polynomial over 0.7 of the closed loop's static swing. It agreed with the transistors within 0.2 dB at tt, but at ss_hot the polynomial read an expansive cubic from a curve that only compresses, because the transistors' curve there bends harder than any low-order polynomial near its knee, and the model's HD3 came out 9 dB low. The fit now matches the static curve's own third harmonic at 0.35 of the swing, and the model agrees within 1.1 dB at tt and 0.05 dB at ss_hot (model bench in `make dynamic-range`).

## Model optimistic near clipping

Through the dynamic-range sweep the model reads THD 9 dB (tt) and 18 dB (ss_hot) below the transistors at 2 Vppd, because its limit is placed by the ends of the DC sweep while the transistors compress before them. A limit of fitted order, with a second static point at 0.85 of the swing, brought tt within 1.2 dB at 2 Vppd in a scratch copy but cost 1.5 dB at 1 Vppd and did not converge at ss_hot. It was not kept, and the datasheet marks the model's THD above 1.5 Vppd as optimistic.

## Layout builds of two faults at once

The second clean-clone CI run failed F1's build: signoff builds each fault's copy side by side, and F1's and F2's `make layout` both import the kit's PyCell library, which preprocesses its modules into fixed file names in the temporary folder and deletes them. One build removed the other's file. The layout script now points the temporary folder at one of its own while the library loads, and the next CI run built both faults.

## Tie ring corners of the gain network

The first drawn gain network failed the kit's DRC at the four corners of its ptap1 ring (Cnt.b, M1.b). The side strips abutted the top and bottom strips, and the two PCells put their contacts 0.16 um apart and their Metal1 edges 0.07 um apart. The side strips now stop 0.3 um short of the others, and the corners are filled with plain Activ, pSD and Metal1, so the ring stays closed and DRC is clean.

## Stage-1 tail 11 % short at ss_cold

The first run of the bias block's own configuration missed bias_tail_current at ss_cold, 160.6 uA against 162 uA (172.5 uA at tt, 183.5 uA at ff_hot), on the drawn bias with rcas in eight units. The single 166 um resistor read the same, so the cut was not the cause. Both mirrors lose current to channel-length modulation: at ss_cold mb1 sits at 0.29 V against mb0's 0.44 V and gives 18.4 uA for 20, and the replica tail at 0.31 V against the PMOS diode's 0.54 V carries 8.73 times the diode current for 9. The PMOS diode's fingers were narrowed to 0.95 of the tail unit (4.56 um), which lifts the ratio to 9.47 and centres the row: 180.8, 168.2 and 192.2 uA at tt, ss_cold and ff_hot (`signoff sim signoff/bias.toml bias_tail`, extracted bias).

The narrower diode raised its Vsg by about 5 mV, and `make headroom` then put the cascode mb1c at 99.2 mV above Vdsat at ss_hot. rcas was shortened by 1.8 % (eight units of 20.14 um, 21.1 kohm), which moves 4 mV of the shared window from mb1 to mb1c: mb1c keeps 103.0 mV at ss_hot and mb1 103.7 mV at ff_hot and 1.08 V, and the worst device over the nine runs is the reference diode mb0 at 102.1 mV (`make headroom`, schematic).

## Power-down current bench that never ended

The first power-down bench took its currents from a 20 us transient, as the rest benches do. With pd high most internal nodes (the stage-1 tail, vcmfb, the iref pin behind its open transmission gate) are held only by leakage, and the transient at tt had not finished after 8.5 min of CPU, so it was stopped. In power-down there is no loop and no state to settle, so the bench now reads the currents from the operating point, which at tt takes seconds on the three extractions (4.7 nA in all, `signoff sim signoff/adc_driver.toml pd_current --corner tt`).

## Wake bench stalled at the cold corners

The first driver run with the wake bench lost it at ss_cold and ff_cold: on the three extractions the transient stopped on "timestep too small" about 0.1 us into the first power-down, while the schematic ran the same deck in 3 s. In power-down at -40 C several extracted nodes are held only by leakage and parasitic capacitance. The wake deck now sets `.option rshunt=1e12`, a 1 Tohm shunt on every node, which draws 1 pA a volt and left the figures unchanged: 0.226 us at ss_cold on the extractions against 0.227 us on the schematic. The power-down current bench does not use it, because there the shunt would add to the leakage that it measures.

## 3.3 V driver, loop gain at 300 kHz short at ss_hot

The first cut of the hv core had Cc of 1.5 pF and Rz of 1.6 kohm, as the 1.2 V driver. Every locked row held on the schematic at the five hv corners, but the loop bench gave 35.2 dB of loop gain at 300 kHz at ss_hot against the 36 dB that the 4 Vppd THD budget needs. Cc is now 1.3 pF, which lifts it to 36.3 dB. That alone took pm_dm at ff_cold from 71.5 to 61.3 degrees and pm_cm to 53.4 degrees, so Rz went to 2.4 kohm, which puts the zero near 60 MHz and gives back 66.2 and 59.4 degrees (`signoff sim signoff/adc_driver_hv.toml loop`, schematic, all five corners).

## 3.3 V driver, offset over its budget

With the input pair at four instances of 80 um by 0.5 um a side, the offset row read 1.56 mV at tt and 1.63 mV at ff_hot, inside the 3 mV limit but over the plan's 1.5 mV budget, of which the network's ratio mismatch takes 0.81 mV at tt. The instances are now 96 um by 0.6 um (1.44 times the area), and the row read 1.33 to 1.45 mV over the five corners (30 samples each, schematic). The larger gate costs 4 degrees of pm_dm at ff_cold. Once a third rcas unit had changed which draw each device receives, the same seeds read 1.56 to 1.67 mV, over the budget again; the design notes give the check that the drivers did not cause it. No further attempt has been made.

## 3.3 V driver, model HD3 at tt

The hv driver met every locked row on its schematic but model_hd3, which asks the model's HD3 at 100 kHz and 1 Vppd to lie within 3 dB of the transistors' at tt. Each attempt ran the model bench at tt on the hv schematics (`signoff sim signoff/adc_driver_hv.toml model --corner tt`) and then on the three extracted lv blocks (`signoff sim signoff/adc_driver.toml model --corner tt`).

| Attempt | Change | hv model minus transistors | lv model minus transistors |
|---|---|---|---|
| 1 | none: the lv stage 2 (gm2 3.67 mS, g2 166 uS), Cc 1.5 pF, Rz 1.6 kohm and the fit point at 0.35 of the swing (1.12 V peak at hv) | -4.55 dB (-122.19 against -117.64 dBc), static HD3 matched at -103.46 against -103.49 dBc | +1.07 dB |
| 2 | stage 2, Cc, Rz, c2 and the fit point from each variant's fixture, at hv 3.63 mS, 33.7 uS, 1.3 pF, 2.4 kohm, 50 fF and 0.125 of the swing (0.40 V peak); the model's swing check allows the network's feedthrough into g2 | +0.20 dB (-117.44 against -117.64 dBc), static HD3 matched at -121.93 against -121.94 dBc | +1.07 dB, every printed figure and every fitted parameter as in attempt 1 |

In attempt 1 the model's static third was matched at 1.12 V peak, far above the tone's 0.5 V, and from there it fell faster with amplitude than the transistors'. The hv g2 alone could not be taken over. The model limits stage 2's current, so past its limit the network feeds the source through into g2, at 0.75 of the source with 33.7 uS. The old swing check asked for a gain below 0.40 at the sweep's ends (0.1 of the small-signal 3.99), which no vlim can give with the hv g2. It now takes that feedthrough as the model's clipped gain, and the transistors' sweep is still judged against none. Attempt 2 stands.

## 3.3 V driver, input pair near triode at vocm 1.0 V

The first `make headroom` on the hv schematic (27 runs) flagged two devices. With vocm driven at 1.0 V the input pair kept only 41 mV above Vdsat with ff transistors and wcs passives, 53 mV at ss_hot and 59 mV at ff_hot: gp is lowest there (0.40 V), and the stage-2 drivers, whose Vgs is o1, carry the most, because the outputs send the least into the network. The bias mirror device mb1 kept 69 mV at ff_hot, where the two rhigh units of rcas are lowest. The drivers are now 52 units of 8 um by 0.5 um in place of 26 of 8 um by 1 um, the same gate area at four times the W/L, which takes o1 from 0.79 to 0.68 V at tt, and rcas is three units. The rerun keeps every device 169 mV or more above Vdsat over the 27 runs (the pair at ss_hot with vocm at 1.0 V), and the drivers' lower Vgs also raised pm_dm at ff_cold from 66 to 80 degrees and THD at 4 Vppd at ff_hot from -86.3 to -89.1 dBc (schematic).

## 3.3 V stage-2 bench stalls at tt

`make stage2-hd3 CONFIG=signoff/adc_driver_hv.toml` ran ss_cold, ss_hot, ff_cold and ff_hot, but at tt the first transient had not ended after 8 min of CPU and was stopped. A cut-down copy of the tt deck did not end within 200 s with gear or trapezoidal integration or with reltol relaxed to 1e-3. The stall starts just after the first tone peak and goes with the deck's 1 Tohm node shunt: with 1e10, 1e14 or no shunt the tt run ends in seconds. With 1e14 for the whole check, ss_cold and ff_cold stalled instead, and the lv bench's ff_hot stopped on an error, so the deck keeps 1e12 and the hv tt figure (-46.5 dBc) comes from a run with 1e14. The bench also first refused all four corners on its output-CM check of 5 mV, which the stage's own rectification exceeds at 1 V peak; the check now scales with the drive. The lv check stalls at ss_cold with either shunt.

## Stage-2 HD3 bench stalled on its 1 mF hold

`make stage2-hd3` crawled at ss_cold on the 1.2 V driver with or without the node shunt, and the hv check at tt with the deck's 1 Tohm shunt (entry above). The bench held o1's common mode with a servo source behind 1 Mohm into 1 mF. At lv ss_cold its first transient took 12,000 steps and 204 s of CPU for the first 40 ps. Over the first 0.5 ps the step doubled from 0.5 fs and was cut by 8 each time it reached 16 to 32 fs, which is Newton failing and not the truncation error. With a 0.1 ms step ceiling, which raises ngspice's step floor with it, the same run stopped on "timestep too small" and named `bservo#branch`, the 46 pA that the servo source drives through rservo. With ngspice's default sparse solver that current, solved beside the hold's companion conductance C/h (1e6 S at 1 ns, 1e8 S at 10 ps, against 1 uS in rservo), did not settle to within abstol (1 pA) between Newton iterations. A 2 ps probe of the ss_cold deck ran in under 1.1 s with abstol at 1e-10, with the KLU solver or with 10 uF in place of 1 mF, and still crawled with vntol at 1e-4, with trapezoidal integration, with a fixed source in place of the servo, or with 100 uF. The first hv tt transient (30 us) ran in 12 s with abstol at 1e-10 or with 10 uF.

The bench now holds o1 with a source. The servo source sets o1 at the operating point and stands at that level in each transient. Held still, o1 lets the stage's own even order move the mean output CM during the tone (by up to 33.7 mV at 1 V peak, hv ff_hot), so a first transient reads that mean over two periods and the servo's set point is moved once to cancel it. Both targets now print all five corners, with the output CM within 2.0 mV of VDD/2 during the tone, and the deck no longer carries the 1 Tohm shunt, which none of the ten runs needs.

## 3.3 V bias, ThickGateOx meeting corner to corner

The first drawing of the hv bias failed the kit deck's TGO.f. The inverter's PMOS and the vbp switch stood diagonally, with their PCells' ThickGateOx touching only at a corner, which leaves a neck narrower than the layer's minimum width. Closing the PCells' own shapes by 0.43 um bridges a gap between two edges that face each other, and does not fill a corner-to-corner contact. The inverter's PMOS now stands 1 um above the row instead of 2 um, and the kit deck is clean on the bias. No box of ThickGateOx is drawn over the devices, so that a device placed from a thin-oxide PCell still shows in DRC or LVS.

## 3.3 V core, input pair's gate lines not mirrored

In the first drawing of the hv core both gn gate lines were the pair's outer lines, beside the tie rows, and both gp lines lay between the two rows. The extraction gave gn 78.1 fF and gp 66.7 fF, 5.9 fF of the difference to vss, a common-mode-to-differential path that the schematic lacks, on the row with the variant's thinnest margin (cmrr). The upper row is now the lower row turned through 180 degrees with A and B exchanged, and a tie row on the tail node stands above it as one stands below the lower row, so each input has one inner and one outer line with the same neighbours. gp and gn now agree within 0.11 fF in every coupling, and cmrr's worst sample at tt moved from 55.45 to 55.58 dB.
