* Gain network, Rin one rppd unit and Rf eight in series

.subckt gain_network inp inn gp gn outp outn vss

* INPUT RESISTORS
xrinp inp gp vss rppd w=2u l=7.47u   ; 1 kohm unit
xrinn inn gn vss rppd w=2u l=7.47u

* FEEDBACK, outn to gp
xrfp1 outn fp1 vss rppd w=2u l=7.47u
xrfp2 fp1 fp2 vss rppd w=2u l=7.47u
xrfp3 fp2 fp3 vss rppd w=2u l=7.47u
xrfp4 fp3 fp4 vss rppd w=2u l=7.47u
xrfp5 fp4 fp5 vss rppd w=2u l=7.47u
xrfp6 fp5 fp6 vss rppd w=2u l=7.47u
xrfp7 fp6 fp7 vss rppd w=2u l=7.47u
xrfp8 fp7 gp vss rppd w=2u l=7.47u

* FEEDBACK, outp to gn
xrfn1 outp fn1 vss rppd w=2u l=7.47u
xrfn2 fn1 fn2 vss rppd w=2u l=7.47u
xrfn3 fn2 fn3 vss rppd w=2u l=7.47u
xrfn4 fn3 fn4 vss rppd w=2u l=7.47u
xrfn5 fn4 fn5 vss rppd w=2u l=7.47u
xrfn6 fn5 fn6 vss rppd w=2u l=7.47u
xrfn7 fn6 fn7 vss rppd w=2u l=7.47u
xrfn8 fn7 gn vss rppd w=2u l=7.47u

.ends gain_network
