* Gain network, Rin two rppd half units and Rf sixteen in series

.subckt gain_network inp inn gp gn outp outn vss

* Every resistor is built from the same unit, so the contact heads scale with
* the bodies and the ratio holds. The gain is Rf/(Rs + Rin) = 8 kohm / 2 kohm.

* INPUT RESISTORS
xrinp1 inp rinp vss rppd w=2u l=3.6u   ; 129.2 ohm/um x 3.6 um + 2 x 17.5 ohm = 500 ohm
xrinp2 rinp gp vss rppd w=2u l=3.6u
xrinn1 inn rinn vss rppd w=2u l=3.6u
xrinn2 rinn gn vss rppd w=2u l=3.6u

* FEEDBACK, outn to gp
xrfp1 outn fp1 vss rppd w=2u l=3.6u
xrfp2 fp1 fp2 vss rppd w=2u l=3.6u
xrfp3 fp2 fp3 vss rppd w=2u l=3.6u
xrfp4 fp3 fp4 vss rppd w=2u l=3.6u
xrfp5 fp4 fp5 vss rppd w=2u l=3.6u
xrfp6 fp5 fp6 vss rppd w=2u l=3.6u
xrfp7 fp6 fp7 vss rppd w=2u l=3.6u
xrfp8 fp7 fp8 vss rppd w=2u l=3.6u
xrfp9 fp8 fp9 vss rppd w=2u l=3.6u
xrfp10 fp9 fp10 vss rppd w=2u l=3.6u
xrfp11 fp10 fp11 vss rppd w=2u l=3.6u
xrfp12 fp11 fp12 vss rppd w=2u l=3.6u
xrfp13 fp12 fp13 vss rppd w=2u l=3.6u
xrfp14 fp13 fp14 vss rppd w=2u l=3.6u
xrfp15 fp14 fp15 vss rppd w=2u l=3.6u
xrfp16 fp15 gp vss rppd w=2u l=3.6u

* FEEDBACK, outp to gn
xrfn1 outp fn1 vss rppd w=2u l=3.6u
xrfn2 fn1 fn2 vss rppd w=2u l=3.6u
xrfn3 fn2 fn3 vss rppd w=2u l=3.6u
xrfn4 fn3 fn4 vss rppd w=2u l=3.6u
xrfn5 fn4 fn5 vss rppd w=2u l=3.6u
xrfn6 fn5 fn6 vss rppd w=2u l=3.6u
xrfn7 fn6 fn7 vss rppd w=2u l=3.6u
xrfn8 fn7 fn8 vss rppd w=2u l=3.6u
xrfn9 fn8 fn9 vss rppd w=2u l=3.6u
xrfn10 fn9 fn10 vss rppd w=2u l=3.6u
xrfn11 fn10 fn11 vss rppd w=2u l=3.6u
xrfn12 fn11 fn12 vss rppd w=2u l=3.6u
xrfn13 fn12 fn13 vss rppd w=2u l=3.6u
xrfn14 fn13 fn14 vss rppd w=2u l=3.6u
xrfn15 fn14 fn15 vss rppd w=2u l=3.6u
xrfn16 fn15 gn vss rppd w=2u l=3.6u

.ends gain_network
