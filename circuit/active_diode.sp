* Active diode driver
.subckt active_diode rf vrect gsmall glarge hold enable large ibias vss

* Enable inverter
* minimum 1 um, logic
XMP7 enb enable vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 enb enable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bias input
* 2/3 um at 0.5 uA: 250 nA/um, gm/ID about 12 between the L 2 and 4 um rows (gm/ID table, nmos, tt)
XMNB ibias ibias vss vss sg13_hv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Hold the mirror gate against the Miller kick from n2.
* 6x6 um: 54 fF, small enough to settle within about 0.1 us of the early bias. The mirrors are
* switched at their sources, not at this node, because charging it after each enable took about 80 ns.
XCB ibias vss cap_cmim w=6u l=6u

* Common-gate comparator
* 1.45/0.6 um: 1.8 uA, so with XMN1W the reference leg carries 2 uA, 1.25 uA/um, gm/ID about 14 (gm/ID table, nmos, tt)
XMN1 n1 ibias s1 vss sg13_hv_nmos w=1.45u l=0.6u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
* 8/0.6 um: about 10 uA against 8.4 uA at rf = vrect, so it trips a few tens of mV early.
* Keep this early trip below the small segment's drop at light load. At 15 uA it tripped about 0.1 V
* early at ff and 85 C, cut the switch off in mid-conduction and made the whole circuit oscillate.
XMN2 x2c ibias s2 vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Cascode the sink from vrect to cut the kick of the n2 swing into the bias node through the sink's
* gate-drain capacitance, which raised the offset within each half cycle (0.14 V of kick, 0.08 V cascoded).
* 8/0.6 um at 10 uA: Vgs about 0.8 V, so the sink keeps about 1.9 V of headroom
XMN2C n2 vrect x2c vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Switched early trip while the large segment runs
* 2/0.6 um: about 2.5 uA more sink, so the large segment opens ahead of the current zero. Without it the
* large segment opened 8 to 10 ns after the current reversed and the reverse current pulled VRECT to
* 1.36 V in every half cycle at 5 V peak (limit, tt). It is not cascoded and switches at its source.
XMN2L x2c ibias x2l vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum 4 um switch, on with lgon
XMN2S x2l lgon vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/0.5 um: reference diode at 2 uA, gm/ID about 7.4 (gm/ID table, pmos, tt)
XMP1 n1 n1 vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4/0.5 um: 8.4 uA at rf = vrect, four times the reference, gm/ID about 7.2 (gm/ID table, pmos, tt)
XMP2 n2 n1 rf rf sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Keep n1 near its working level while disabled, because XCN would otherwise delay ready by about
* 0.1 us after each enable. 0.3/1.2 um: about 0.2 uA once the early bias is present, not from a table
XMN1W n1 ibias vss vss sg13_hv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Source switches, at least the width of their mirrors
XMN1E s1 enable vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2E s2 enable vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN3E s3 enable vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Hold the common gate against the rf kick through XMP2
XCN n1 vrect cap_cmim w=15u l=15u
* minimum 1 um, disable switch
XMNO n2 enb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bias ready
* Keep the driver passive until the reference leg carries its current, because a comparator on a
* half-charged bias node reads forward current as reverse.
* 1/0.5 um: copy of the 2 uA reference diode into 24 fF, ready about 20 ns after the leg settles
XMPRD settle n1 vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCS settle vss cap_cmim w=4u l=4u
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

* Take the clamp flag only while the switch is off
* A flag edge in mid conduction switched the large segment in part way through a half cycle, past its
* turn-on blanking, and it then turned off after the current had reversed. The 24 fF holds the flag
* through one half cycle. Minimum 1 um pass gate.
XMN23 large off large_held vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP23 large on large_held vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL large_held vss cap_cmim w=4u l=4u
* 0.3/2 um: clears the held flag while not ready, so the node has a DC path with the pass gate off, not from a table
XMN24 large_held readyb vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Large segment enable, lgon = ready and large_held
* minimum 1 um, logic
XMP18A lgonb ready vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP18B lgonb large_held vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN18A lgonb ready x18 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN18B x18 large_held vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP19 lgon lgonb vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN19 lgon lgonb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Turn-off decision
* 4/0.5 um pull-up against a 1.25 uA sink while on: 0.31 uA/um, gm/ID about 14.5 (gm/ID table, pmos, tt)
* Trips at n2 about vrect - |Vtp|
XMP3 drop n2 vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/0.6 um sink: 1/1.6 of XMN1, 1.25 uA
XMN3S drop ibias s3 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pull drop down hard only while off, so turn-on stays fast
* 1 um: 2.5 kohm each (switch table, nmos, tt), 10 fF on drop within 0.3 ns
XMN3 drop n2 x3 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3A x3 off vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold on, on = not((drop and not blank) or (disarmed and off))
* 4 um stack: 1.2 kohm (switch table, nmos, tt), turn-off path, 10 fF load
XMN14A on drop x14a vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN14D x14a blankb vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* minimum 1 um, logic
XMN14B on disarmed x14 vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN14C x14 off vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4 um pull-up: 1.9 kohm each (switch table, pmos, tt), turn-on path, XMP14C minimum
XMP14A y14 drop vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP14B on disarmed y14 vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP14C on off y14 vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 12 and 4 um: 0.64 and 0.6 kohm (switch table, tt), drive 90 fF of predriver gates within 0.2 ns
XMP8 off on vrect vrect sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMN8 off on vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Blank the turn-off in large mode, blank = lgon and armed and on
* The large segment's drop stays under the early trip for the first nanoseconds of each half cycle,
* so on is held, dynamically, until the arm latch clears about 9 ns after turn-on.
* minimum 1 um logic, 2 um series pull-down
XMP22A blankb lgon vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP22B blankb armed vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP22C blankb on vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN22A blankb lgon x22a vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN22B x22a armed x22b vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN22C x22b on vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Delay on, so the first nanoseconds of conduction may still retrigger
* 0.3/8 um weak pull-down into 30 fF: about 9 ns of delay, sized by the delay, not from a table
* Logic elsewhere minimum 1 um
XMP9 onlateb on vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9 onlateb on vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD onlateb vss cap_cmim w=4.5u l=4.5u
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

* Small segment predriver, NAND of off and ready
* 4 um: 1.9 kohm up and 2 x 0.6 kohm down (switch table, tt), 42 fF of XMP6 gate within 0.2 ns
* XMP4B minimum, ready only
XMP4A pd off vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4B pd ready vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4A pd off x4 vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4B x4 ready vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Small segment pull-down predriver, NOR of off and readyb
* 4 um stack up, 3.8 kohm, and 2 um down, 1.2 kohm (switch table, tt), 24 fF of XMN6 gate
* XMN5B minimum, readyb only
XMP5A x5 readyb vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5B nd off x5 vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5A nd off vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5B nd readyb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Small segment driver
* 20 um in 5 um fingers: 380 ohm (switch table, pmos, tt), turns off 0.33 pF of switch gate and 30 fF of wire within 0.5 ns
XMP6 gsmall pd vrect vrect sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 10 um in 5 um fingers: 240 ohm (switch table, nmos, tt), turn-on
XMN6 gsmall nd vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Large segment predriver, NOR of off and lgonb
* 16 um stack up, 0.96 kohm, and 8 um down, 0.3 kohm (switch table, tt), 0.52 pF of driver gates.
* The pull-down is the turn-off path.
XMP20A x20 lgonb vrect vrect sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMP20B nl off x20 vrect sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMN20A nl off vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN20B nl lgonb vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Large segment driver, at vrect unless lgon
* 160 um in 5 um fingers: 48 ohm (switch table, pmos, tt), turns off 5.2 pF of switch gate within 0.3 ns
XMP21 glarge nl vrect vrect sg13_hv_pmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
* 80 um in 5 um fingers: 30 ohm (switch table, nmos, tt), turn-on
XMN21 glarge nl vss vss sg13_hv_nmos w=80u l=0.6u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* Small segment hold while not ready
* 2/0.5 um replica of the switch at 230 nA: 115 nA/um, gm/ID about 19 (gm/ID table, pmos, tt)
XMPR gsmall tap rs vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* About 0.5 Mohm: lifts the gate 0.21 V above the replica gate (tt, VRECT 2.2 V).
* The 0.27 Mohm of the 160 um switch alone left 480 um at the hold leaking about 26 uA in reverse
* at ff and 85 C, and passive VRECT fell to 1.64 V.
XRA gsmall tap vss rhigh w=0.5u l=30u b=5
* 4 Mohm: sets the replica current
XRB tap xr vss rhigh w=0.5u l=45u b=29
* minimum 1 um, replica chain off once ready
XMNS xr readyb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT rs ready vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold the small gate against the rf kicks. The bottom plate floats once ready, so the driver never sees it.
* 28x28 um: 1.2 pF, about 3.5 times the 0.33 pF switch gate (switch table, pmos, tt)
XCH gsmall cb cap_cmim w=28u l=28u
* 2 um: 1.2 kohm (switch table, nmos, tt), grounds the plate until ready
XMNC cb readyb vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Passive device hold, always on
* Same replica and resistors as the small segment hold, so both sit at the same level while not ready
XMPH hold taph vrect vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRHA hold taph vss rhigh w=0.5u l=30u b=5
XRHB taph vss vss rhigh w=0.5u l=45u b=29
* The cap goes to vss, not vrect, so the passive device starts fully on while VRECT first rises.
* 40x40 um: 2.4 pF, about 3.5 times the 0.67 pF passive gate (switch table, pmos, tt)
XCHH hold vss cap_cmim w=40u l=40u
.ends
