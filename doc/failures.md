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
