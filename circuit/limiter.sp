* Shunt limiter

.subckt limiter vrect sense vref ibias clamp vss

* shunt
XMS vrect gate vss vss sg13_hv_nmos w=4000u l=0.6u ng=400 as=763p ad=760p ps=4172.6u pd=4152u $ 80 mA at Vgs 1.13 V and 0.37 S at 74 mA, ss -20 C (DC sweep of 1000 um, not from a table)
XCP gate vss cparasitic c=100f

* in-cycle gate drive
* The coupling capacitors are live only while armed. Disarmed, XMH holds the gate at vss, so a
* start-up ramp never reaches the shunt.
* 35 pF in five 68 um squares, each under the 5625 um2 of rule MIM.g, so that the gate follows
* about 0.8 of the ripple
XCC1 vrect gate cap_cmim w=68u l=68u
XCC2 vrect gate cap_cmim w=68u l=68u
XCC3 vrect gate cap_cmim w=68u l=68u
XCC4 vrect gate cap_cmim w=68u l=68u
XCC5 vrect gate cap_cmim w=68u l=68u
XRG gate vss vss rhigh w=2u l=6.8u b=0 $ 5 kohm: corner near 0.8 MHz with 40 pF, below the 3.3 MHz envelope resonance
XMH gate hold vss vss sg13_hv_nmos w=60u l=0.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ 60 um: about 100 ohm against 0.2 mA of ramp current through the coupling capacitors

* sensing divider
XRT sense tap vss rhigh w=0.5u l=1075u b=0 $ 6 Mohm in all, 0.4 uA at 2.4 V
XRB tap vss vss rhigh w=0.5u l=954u b=0 $ tap at VREF for 2.55 V
XCT sense tap cap_cmim w=29.2u l=29.2u $ 1.28 pF
XCB tap vss cap_cmim w=31u l=31u $ 1.44 pF: same ratio as the resistors

* error amplifier
XMD y tap tail vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 16/1 um: wide, so the slope-boosted tail of an onset switches over within a few tens of mV of tap
XMR mirror vref tail vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as XMD
XRS tail vss vss rhigh w=0.5u l=338u b=0 $ 1 Mohm: 0.5 uA of tail without the bias
XNB ibias ibias vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1 um: 250 nA at 0.62 V, like the other bias consumers
XNT tail ibias vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 250 nA more tail once the bias runs
XNA tail armed vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/4 um: about 17 uA of tail while armed, which sets the loop gain, none while idle
XPD y y vrect vrect sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5/0.5 um: mirror input
XPM gate y vrect vrect sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 20 times XPD: the loop crosses near 5.5 MHz with 60 deg or more

* balance load
* XMR's current is mirrored 1:1 onto y, so XPD carries only the pair's difference. The level is then
* set by the tap against VREF and by the gate's DC current through XRG, not by the tail current, and
* it stays above the arm detector's trip at every corner.
XPR mirror mirror vrect vrect sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1 um: stays saturated at XPD's drop
XPO y mirror vrect vrect sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XPR
XPY y armed vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum 1 um: holds XPM off while disarmed

* slope boost
* Mirror the displacement current of a small capacitor into both tails, so the amplifier and the
* arm detector are fast while VRECT rises and draw nothing while it is flat. The amplifier's share
* flows only while armed, so a start-up ramp does not pay for it.
XCE vrect slope cap_cmim w=14u l=14u $ 0.29 pF: 15 uA at 50 V/us
XNC slope slope vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1 um: mirror input
XNE tail slope boost vss sg13_hv_nmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ 48 times: 0.7 mA of tail at a 50 V/us onset
XNS boost armed vss vss sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 20/0.6 um: passes the boost while armed
XRN boost vss vss rhigh w=0.5u l=338u b=0 $ 1 Mohm: holds the node at vss while disarmed, because left floating it stalls the time step
XNE2 arm_tail slope vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 times: 90 uA, so a 5 V onset arms near 2.2 V

* arm detector
* A pair of its own compares the tap with VREF, because the amplifier's tail grows once armed and
* would then hold the arm.
XMA sensing tap arm_tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1 um: weak inversion at 0.5 uA
XMB vrect vref arm_tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMA
XRT2 arm_tail vss vss rhigh w=0.5u l=338u b=0 $ 1 Mohm: 0.5 uA
XPB sensing sensing vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.5 um: mirror input
XPA arm sensing vrect vrect sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 times: arms with the tap 30 to 50 mV below VREF
XRA arm vss vss rhigh w=0.5u l=338u b=0 $ 1 Mohm
XCA arm vss cap_cmim w=6u l=6u $ 55 fF: holds the arm through the ripple troughs, about 60 ns with XRA
XPH hold arm vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um: recharges 0.2 pF of XMH gate within a few ns
XNH hold arm vss vss sg13_hv_nmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1.2 um: raises the threshold against the idle arm level at ff 85 C
XPI armed hold vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum 1 um, logic
XNI armed hold vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum 1 um, logic
XRH vrect hold vss rhigh w=0.5u l=68u b=0 $ 200 kohm: keeps the hold at VRECT while VRECT is below the inverter threshold, 13 uA while armed

* clamp output
* A replica at 1/670 of the shunt pulls the sense node down. It is released through 200 kohm and
* 1 pF over about three carrier cycles, so the output does not follow the ripple. The ripple still
* leaves about 0.25 V on the sense node, so the output stage is a Schmitt trigger with 0.65 V of
* hysteresis, buffered by two inverters. A plain inverter there hovered at mid level near the trip
* and switched the active diodes' large segments within half cycles.
XMC sensed gate vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 um: 6.5 uA into 200 kohm near 4 mA of shunt current
XRC vrect sensed vss rhigh w=0.5u l=68u b=0 $ 200 kohm
XCK vrect sensed cap_cmim w=26u l=26u $ 1 pF to vrect, so a rising VRECT carries the node with it
XPK1 flag_p sensed vrect vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/0.5 um against 0.4/0.6 um: trips at 1.27 V at tt, as the inverter it replaced
XPK2 flag sensed flag_p vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPKF flag_p flag vss vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNK1 flag sensed flag_n vss sg13_hv_nmos w=0.4u l=0.6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ narrow, so the sense node carries little more gate than before
XNK2 flag_n sensed vss vss sg13_hv_nmos w=0.4u l=0.6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNKF flag_n flag vrect vss sg13_hv_nmos w=0.8u l=0.6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 um: releases at 1.93 V, near 2.3 mA of shunt current
XPF1 flag_b flag vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum 1 um, logic
XNF1 flag_b flag vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum 1 um, logic
XPF2 clamp flag_b vrect vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um: 20 fF of active diode inputs within 1 ns
XNF2 clamp flag_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum 1 um, logic

.ends
