* Power-good detector

.subckt pgood vrect vref range ibias pgood vss

* Divider, taps counted from vss
* Unit rhigh 1 um x 37 um, about 52 kohm, 2.5 Mohm in all (1 uA at 2.4 V).
XR1 tap1 vss vss rhigh w=1u l=37u b=0
XR2 tap2 tap1 vss rhigh w=1u l=37u b=0
XR3 tap3 tap2 vss rhigh w=1u l=37u b=0
XR4 tap4 tap3 vss rhigh w=1u l=37u b=0
XR5 tap5 tap4 vss rhigh w=1u l=37u b=0
XR6 tap6 tap5 vss rhigh w=1u l=37u b=0
XR7 tap7 tap6 vss rhigh w=1u l=37u b=0
XR8 tap8 tap7 vss rhigh w=1u l=37u b=0
XR9 tap9 tap8 vss rhigh w=1u l=37u b=0
XR10 tap10 tap9 vss rhigh w=1u l=37u b=0
XR11 tap11 tap10 vss rhigh w=1u l=37u b=0
XR12 tap12 tap11 vss rhigh w=1u l=37u b=0
XR13 tap13 tap12 vss rhigh w=1u l=37u b=0
XR14 tap14 tap13 vss rhigh w=1u l=37u b=0
XR15 tap15 tap14 vss rhigh w=1u l=37u b=0
XR16 tap16 tap15 vss rhigh w=1u l=37u b=0
XR17 tap17 tap16 vss rhigh w=1u l=37u b=0
XR18 tap18 tap17 vss rhigh w=1u l=37u b=0
XR19 tap19 tap18 vss rhigh w=1u l=37u b=0
XR20 tap20 tap19 vss rhigh w=1u l=37u b=0
XR21 tap21 tap20 vss rhigh w=1u l=37u b=0
XR22 tap22 tap21 vss rhigh w=1u l=37u b=0
XR23 tap23 tap22 vss rhigh w=1u l=37u b=0
XR24 tap24 tap23 vss rhigh w=1u l=37u b=0
XR25 tap25 tap24 vss rhigh w=1u l=37u b=0
XR26 tap26 tap25 vss rhigh w=1u l=37u b=0
XR27 tap27 tap26 vss rhigh w=1u l=37u b=0
XR28 tap28 tap27 vss rhigh w=1u l=37u b=0
XR29 tap29 tap28 vss rhigh w=1u l=37u b=0
XR30 tap30 tap29 vss rhigh w=1u l=37u b=0
XR31 tap31 tap30 vss rhigh w=1u l=37u b=0
XR32 tap32 tap31 vss rhigh w=1u l=37u b=0
XR33 tap33 tap32 vss rhigh w=1u l=37u b=0
XR34 tap34 tap33 vss rhigh w=1u l=37u b=0
XR35 tap35 tap34 vss rhigh w=1u l=37u b=0
XR36 tap36 tap35 vss rhigh w=1u l=37u b=0
XR37 tap37 tap36 vss rhigh w=1u l=37u b=0
XR38 tap38 tap37 vss rhigh w=1u l=37u b=0
XR39 tap39 tap38 vss rhigh w=1u l=37u b=0
XR40 tap40 tap39 vss rhigh w=1u l=37u b=0
XR41 tap41 tap40 vss rhigh w=1u l=37u b=0
XR42 tap42 tap41 vss rhigh w=1u l=37u b=0
XR43 tap43 tap42 vss rhigh w=1u l=37u b=0
XR44 tap44 tap43 vss rhigh w=1u l=37u b=0
XR45 tap45 tap44 vss rhigh w=1u l=37u b=0
XR46 tap46 tap45 vss rhigh w=1u l=37u b=0
XR47 tap47 tap46 vss rhigh w=1u l=37u b=0
XR48 vrect tap47 vss rhigh w=1u l=37u b=0

* Tail mirror
XMN1 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/4 um at 250 nA: 125 nA/um, gm/ID about 14 at L 4 um (gm/ID table, nmos, tt), about 0.65 V, inside the bias output range
XMN2 tail ibias vss vss sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units of XMN1, 500 nA tail for speed on the 10 mV/us ramp, same 125 nA/um

* Input pair and mirror load
* VREF sits on the output side, so a comparator short of headroom pulls its output low.
XMN3 mirror sense tail vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 16 um2: 2.5 mV sigma for the pair, 31 nA/um, weak inversion past the gm/ID 20 row at L 2 um (gm/ID table, nmos, tt)
XMN4 compare vref tail vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matched to XMN3
XMP1 mirror mirror vrect vrect sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 um2 and long: under 1 mV sigma at the input, strong inversion, 125 nA/um is gm/ID about 9 already at L 4 um (gm/ID table, pmos, tt)
XMP2 compare mirror vrect vrect sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMP1

* Output buffer
XMP3 ready_b compare vrect vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong against XMN5, trip point high, ratio set by the trip point, not from a table
XMN5 ready_b compare vss vss sg13_hv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak: little current with the comparator low near 0.5 V, small load on it, not from a table
XMP4 pgood ready_b up vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two of 4 um in series: 3.6 kohm at Vsg 2.4 V (switch table, pmos, tt), 100 fF load in about 5 ns at 1.6 V
XMP16 up low_supply vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second of the series pair
XMN6 pgood ready_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 kohm at Vgs 2.4 V (switch table, nmos, tt), 100 fF load in about 5 ns at 1.6 V
XMN16 pgood low_supply vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.2 kohm (switch table, nmos, tt), empties PGOOD and its 90 fF within a few ns

* Brown-out path
* The divider lags VRECT by tens of ns and the comparator's 500 nA cannot follow a 10 V/us collapse,
* so a bias-free detector compares VRECT itself with VREF plus a PMOS drop less an NMOS drop. The two
* drops track, which puts the trip at 1.35 to 1.42 V at every corner, below the 1.516 V falling threshold.
XMN20 supply_ok vref shifted vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink of VREF less Vgs, about 0.4 V, into XR49
XR49 shifted vss vss rhigh w=0.5u l=50u b=0 $ 0.14 Mohm: about 3 uA, against some 25 fF of wiring on supply_ok
XMP20 supply_ok shifted detect vrect sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ conducts the 3 uA while VRECT is above shifted plus its drop, not from a table
XR51 vrect detect vss rhigh w=0.5u l=20u b=0 $ 56 kohm: raises the trip by about 0.15 V
* The inverter runs from VRECT filtered over about 80 ns, so it still switches hard while VRECT itself
* falls through 1.2 V.
XMP21 low_supply supply_ok hold hold sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um: drives XMN16, XMP16 and some 35 fF of wiring
XMN21 low_supply supply_ok vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, logic
XR52 vrect hold vss rhigh w=0.5u l=100u b=0 $ 0.28 Mohm with XC3
XC3 hold vss cap_cmim w=14u l=14u $ 0.3 pF: holds the inverter supply through the 50 ns of the collapse

* Hold PGOOD low at low VRECT
* While the bias is off, idle rises and clamps the comparator output to vss. The keeper and the capacitor hold ready_b high while VRECT rises faster than the chain can follow.
XMP5 idle_stack ibias vrect vrect sg13_hv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series: 170 nA at 3.5 V against the 500 nA of XMN7, length off the table
XMP8 idle ibias idle_stack vrect sg13_hv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ second of the pair
XMN7 idle ibias vss vss sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units of XMN1, 125 nA/um, sinks up to 500 nA once the bias runs
XMN8 compare idle vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 5 kohm at Vgs 2.4 V (switch table, nmos, tt), overpowers the starved mirror
XMP6 ready_b pgood vrect vrect sg13_hv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, about a tenth of XMN5, length off the table
XC1 vrect idle cap_cmim w=5u l=5u $ about 38 fF
XC2 vrect ready_b cap_cmim w=5u l=5u $ about 38 fF

* Range select
XMP7 range_b range vrect vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static strap inverter, minimum width
XMN9 range_b range vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static strap inverter, minimum width

* Tap switches
* Full transmission gates: a 1.2 V tap at VRECT 1.6 V leaves either device alone in weak inversion.
XMN10 sense_low ready_b tap36 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMP10 sense_low pgood tap36 vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMN11 sense_low pgood tap38 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMP11 sense_low ready_b tap38 vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMN12 sense_high ready_b tap24 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMP12 sense_high pgood tap24 vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMN13 sense_high pgood tap25 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMP13 sense_high ready_b tap25 vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMN14 sense range_b sense_low vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMP14 sense range sense_low vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMN15 sense range sense_high vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current
XMP15 sense range_b sense_high vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, passes no DC current

.ends pgood
