* Full-wave rectifier
.subckt rectifier rf1 rf2 vrect g1 g2 vss

* Cross-coupled low side
* 80 um in 10 um fingers: 19.7 ohm per 120 um, so 29 ohm at Vgs 2.4 V (switch table, nmos, tt)
XMN1 rf1 rf2 vss vss sg13_hv_nmos w=80u l=0.6u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2 rf2 rf1 vss vss sg13_hv_nmos w=80u l=0.6u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* High-side switches
* 160 um in 10 um fingers: 64.3 ohm per 120 um, so 48 ohm at Vsg 2.4 V (switch table, pmos, tt)
* 0.33 pF and about 19 ohm of gate (switch table, pmos, tt)
XMP1 rf1 g1 vrect well1 sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMP2 rf2 g2 vrect well2 sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XCG1 g1 vss cparasitic c=30f
XCG2 g2 vss cparasitic c=30f

* Well selection
* 2 um: 3.6 kohm at Vsg 2.4 V (switch table, pmos, tt), charges the well within the rf rise, 10 fF of junction
XMW1A well1 vrect rf1 well1 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW1B well1 rf1 vrect well1 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW2A well2 vrect rf2 well2 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW2B well2 rf2 vrect well2 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
