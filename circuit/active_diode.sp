* Active diode driver
.subckt active_diode rf vrect gate en ibias vss

* Enable inverter
* minimum 1 um, logic
XMP7 enb en vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 enb en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bias input and gating
* 1/3 um at 250 nA: 250 nA/um, gm/ID about 12 between the L 2 and 4 um rows (gm/ID table, nmos, tt)
* Vgs about 0.85 V, so the mirrors can be small
XMNB ibias ibias vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Hold the mirror gate against the Miller kick from n2, otherwise the pull-down sags as n2 falls
* 20x20 um: 0.6 pF, charges in about 1.7 us from the 250 nA bias
XCB ibias vss cap_cmim w=20u l=20u
* minimum 1 um, gating switches
XMNE bn en ibias vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND bn enb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Common-gate comparator
* 1.6/0.6 um: 2 uA reference leg, 1.25 uA/um, gm/ID about 14 (gm/ID table, nmos, tt)
XMN1 n1 bn vss vss sg13_hv_nmos w=1.6u l=0.6u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* 8/0.6 um: 5 times XMN1, about 10 uA against 8.4 uA at rf = vrect, so it trips a few tens of mV early
* Keep the early trip below the switch drop at light load. At 15 uA it tripped about 0.1 V early at ff and
* 85 C, cut the switch off in mid-conduction and made the whole circuit oscillate.
XMN2 n2 bn vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 1/0.5 um: reference diode at 2 uA, gm/ID about 7.4 (gm/ID table, pmos, tt)
XMP1 n1 n1 vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4/0.5 um: 8.4 uA at rf = vrect, four times the reference, gm/ID about 7.2 (gm/ID table, pmos, tt)
XMP2 n2 n1 rf rf sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Hold the common gate against the rf kick through XMP2
XCN n1 vrect cap_cmim w=15u l=15u
* minimum 1 um, disable switches
XMPO n1 en vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO n2 enb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bias ready
* Keep the driver passive until the reference leg has delivered a fixed charge, because a
* comparator on a half-charged ibias node reads forward current as reverse and cuts the switch
* 1/1.5 um: about 350 nA at tt once the bias has settled, a sixth of XMP1, sized by the wait, not from a table
XMPRD settle n1 vrect vrect sg13_hv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 7x7 um: 73 fF, passes vrect/2 about 0.2 us after the bias settles (tt)
XCS settle vss cap_cmim w=7u l=7u
* minimum 1 um, clears the wait while disabled
XMNRS settle enb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/2 um both: limits the crowbar current while settle ramps, not from a table
XMP15 settleb settle vrect vrect sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN15 settleb settle vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum 1 um, logic
XMP16 ready settleb vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN16 ready settleb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP17 readyb ready vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17 readyb ready vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Turn-off decision
* 4/0.5 um pull-up against a 1.25 uA sink while on: 0.31 uA/um, gm/ID about 14.5 (gm/ID table, pmos, tt)
* Trips at n2 about vrect - |Vtp|
XMP3 drop n2 vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/0.6 um sink: 1/1.6 of XMN1, 1.25 uA
XMN3S drop bn vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pull drop down hard only while off, so turn-on stays fast
* 1 um: 2.5 kohm each (switch table, nmos, tt), 10 fF on drop within 0.3 ns
XMN3 drop n2 x3 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3A x3 off vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold on, on = not(drop or (disarmed and off))
* 2 um pull-down: 1.2 kohm (switch table, nmos, tt), turn-off path, 10 fF load
XMN14A on drop vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum 1 um, logic
XMN14B on disarmed x14 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN14C x14 off vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4 um pull-up: 1.9 kohm each (switch table, pmos, tt), turn-on path, XMP14C minimum
XMP14A y14 drop vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP14B on disarmed y14 vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP14C on off y14 vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 6 and 2 um: 1.3 and 1.2 kohm (switch table, tt), drive 40 fF of predriver gates within 0.2 ns
XMP8 off on vrect vrect sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN8 off on vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Delay on, so the first nanoseconds of conduction may still retrigger
* 0.3/4 um weak pull-down into 14 fF: a few ns of delay, sized by the delay, not from a table
* Logic elsewhere minimum 1 um
XMP9 onlateb on vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9 onlateb on vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD onlateb vss cap_cmim w=3u l=3u
XMP10 onlate onlateb vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10 onlate onlateb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Arm latch, set while rf is low, cleared after turn-on
* Minimum 1 um logic, a few fF of load
XMP11A xb onlate vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP11B armed disarmed xb vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN11A armed onlate vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN11B armed disarmed vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP12A xc rflow vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP12B disarmed armed xc vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN12A disarmed rflow vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN12B disarmed armed vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Detect rf low, NOR of rf and readyb
* 0.3/2 um pull-down: trips well below vrect and limits the crowbar current, not from a table
* Other devices minimum 1 um logic
XMP13A xd readyb vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP13B rflow rf xd vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN13A rflow rf vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN13B rflow readyb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Pull-up predriver, NAND of off and ready
* 4 um: 1.9 kohm up and 2 x 0.6 kohm down (switch table, tt), 42 fF of XMP6 gate within 0.2 ns
* XMP4B minimum, ready only
XMP4A pd off vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4B pd ready vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4A pd off x4 vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4B x4 ready vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Pull-down predriver, NOR of off and readyb
* 4 um stack up, 3.8 kohm, and 2 um down, 1.2 kohm (switch table, tt), 24 fF of XMN6 gate
* XMN5B minimum, readyb only
XMP5A x5 readyb vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5B nd off x5 vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5A nd off vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5B nd readyb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate driver
* 20 um in 5 um fingers: 380 ohm (switch table, pmos, tt), turns off 0.33 pF of switch gate and 30 fF of wire within 0.5 ns
XMP6 gate pd vrect vrect sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 10 um in 5 um fingers: 240 ohm (switch table, nmos, tt), turn-on
XMN6 gate nd vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Passive hold
* 2/0.5 um replica of the 160 um switch at 230 nA: 115 nA/um, gm/ID about 19 (gm/ID table, pmos, tt)
XMPR gate tap rs vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.27 Mohm: lifts the gate 60 to 110 mV above the replica gate
XRA gate tap vss rhigh w=0.5u l=30u b=2
* 4 Mohm: sets the replica current
XRB tap xr vss rhigh w=0.5u l=45u b=29
* minimum 1 um, replica chain off until ready
XMNS xr readyb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT rs ready vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold the gate against the rf kicks, bottom plate floats once enabled so the driver never sees it
* 28x28 um: 1.2 pF, about 3.5 times the 0.33 pF switch gate (switch table, pmos, tt)
XCH gate cb cap_cmim w=28u l=28u
* 2 um: 1.2 kohm (switch table, nmos, tt), grounds the plate until ready
XMNC cb readyb vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
