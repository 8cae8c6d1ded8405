* Bias current reference

.subckt bias vrect ib_lim ib_pg vss

* beta multiplier, K = 4
XMN1 nbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/2 um at 250 nA: 125 nA/um, gm/ID about 17.5 at L 2 um (gm/ID table, nmos, tt), 19 at ss, Vgs 0.63 V tt, 0.70 V ss -20 C
XMN2 pbias nbias source vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 8/2 um: K = 4 against XMN1, 31 nA/um, weak inversion past the gm/ID 20 row at L 2 um (gm/ID table, nmos, tt), 55 mV across the resistor
XMP1 nbias pbias vrect vrect sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/2 um at 250 nA: 62 nA/um, gm/ID about 15 at L 2 um (gm/ID table, pmos, tt), Vsg 0.71 V tt, 0.79 V ss -20 C, so the core runs from 1.2 V
XMP2 pbias pbias vrect vrect sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/2 um: as XMP1

* rppd 416 um by 0.5 um, about 210 kohm
XR1 source r1 vss rppd w=0.5u l=104u b=0
XR2 r1 r2 vss rppd w=0.5u l=104u b=0
XR3 r2 r3 vss rppd w=0.5u l=104u b=0
XR4 r3 vss vss rppd w=0.5u l=104u b=0

* outputs
XMP5 ib_lim pbias vrect vrect sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/2 um: 1:1 with XMP2, 62 nA/um, gm/ID about 15 (gm/ID table, pmos, tt)
XMP6 ib_pg pbias vrect vrect sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMP5

* start-up kick
* The kick node is coupled up from vrect and kept by its charge alone, so the leg draws
* no current once XMN4 has discharged it. Gate areas are kept small because the loop
* settles at gm/C of 250 nA devices.
XC1 vrect kick cap_cmim w=5u l=5u $ 5x5 um, about 37 fF: 1.8 nA on a 50 us ramp, far above leakage
XMN3 pbias kick vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5/1 um: pulls pbias down from 0.7 V of vrect on, small gate to keep the kick light, not from a table
XMN4 kick nbias vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1 um: 4 times XMN1, about 1 uA at 250 nA/um, gm/ID about 18 at L 1 um (gm/ID table, nmos, tt), clears the kick within 0.2 us

.ends
