* Early bias and hand-over enable

.subckt early_bias vrect vref pgood clamp ib1 ib2 enable vss

* Reference leg
* VREF sees gates only. The current is VREF less the follower's Vgs over rppd, so it needs no start-up.
* The rppd is kept short because its own capacitance, not the mirror, sets the settling. A 4 mm string
* for 0.24 uA took about 0.3 us to come within 10 %.
XMN1 pbias vref shifted vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 119 nA/um, gm/ID about 18 at L 2 um (gm/ID table, nmos, tt): shifted about 0.45 V
XR1 shifted r1 vss rppd w=0.5u l=935u b=0 $ two of 0.48 Mohm: 0.48 uA at tt
XR2 r1 vss vss rppd w=0.5u l=935u b=0
XMP1 pbias pbias vrect vrect sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.48 uA/um, gm/ID about 10 at L 1 um (gm/ID table, pmos, tt), small gate for a fast pbias

* Outputs
XMP2 ib1 pbias vrect vrect sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 with XMP1
XMP3 ib2 pbias vrect vrect sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 with XMP1

* Comparator bias
XMP4 nbias pbias vrect vrect sg13_hv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 70 nA, narrow-width gain included, sized on early_bias_block
XMN2 nbias nbias vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 tail nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 0.2 uA of tail

* Divider
* 10 Mohm of rhigh lags VRECT by about 0.5 us, so the two capacitors set the tap on fast edges. Their
* ratio lies between the rising and the falling ratio of the resistors.
XR5 vrect step vss rhigh w=0.5u l=110u b=0 $ shorted while above: 55 mV of hysteresis
XR6 step tap vss rhigh w=0.5u l=870u b=0
XR7 tap d1 vss rhigh w=0.5u l=600u b=0 $ tap at VREF for 1.690 V rising and 1.635 V falling
XR8 d1 d2 vss rhigh w=0.5u l=600u b=0
XR9 d2 d3 vss rhigh w=0.5u l=600u b=0
XR10 d3 vss vss rhigh w=0.5u l=600u b=0
XC7 vrect tap cap_cmim w=34.5u l=34.5u
XC8 tap vss cap_cmim w=20u l=20u
XMP5 step above_b vrect vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, against 0.3 Mohm

* Comparator
XMN5 below tap tail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 nA/um, weak inversion past the gm/ID 20 row at L 2 um (gm/ID table, nmos, tt)
XMN6 mirror vref tail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMN5
XMP6 mirror mirror vrect vrect sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small gate: at W 1 um, L 2 um the mirror pole added about 10 mV of VRECT lag on a 0.12 V/us ramp
XMP7 below mirror vrect vrect sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XMP6

* Second stage
* The capacitor holds above low during the onset, before the tail runs. Without it the gates on
* above couple it halfway up VRECT and enable reached 0.25 V below 1.3 V.
* The sink is gated by VREF, not by the bias, so it also empties above while RF is off. A bias-fed
* sink left above at 0.4 V after a burst, and enable rose at VRECT 1.2 V on the next onset.
XMP8 above below vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers XMN4 and XMN7 once below is a threshold under VRECT
XMN7 above above_b vss vss sg13_hv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds above low before the bias runs
XC2 above vss cap_cmim w=1.5u l=1.5u
XMN4 above vref vss vss sg13_hv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 0.16 uA at tt, so above falls soon after below rises
XMP9 above_b above vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong against XMN8, trip point high, so the keeper takes over early as above falls
XMN8 above_b above vss vss sg13_hv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Enable
* A fast collapse of VRECT leaves enable_b and above_b about 0.4 V below vss. The capacitors lift them
* with VRECT at the next onset. Without them enable reached 1.1 V at VRECT 1.1 V (slow_cold).
XC3 vrect enable_b cap_cmim w=3u l=3u
XC4 vrect above_b cap_cmim w=3u l=3u
XMP10 nor1 above vrect vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, little coupling onto above
XMP11 nor2 pgood nor1 vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, logic
XMP12 enable_b clamp nor2 vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, logic
XMN9 enable_b above vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, logic
XMN10 enable_b pgood vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, logic
XMN11 enable_b clamp vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, logic
XMP13 enable enable_b vrect vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the two enable inputs and their wiring, about 10 fF
XMN12 enable enable_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends early_bias
