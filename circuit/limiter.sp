* Shunt limiter

.subckt limiter vrect sense vref ibias vss

* shunt
XMS vrect gate vss vss sg13_hv_nmos w=200u l=0.6u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ 200 um: 20 mA at Vgs 1.6 V, gm 36 mS, tt
XCP gate vss cparasitic c=20f

* gate network
* The coupling capacitor here and the slope capacitor below hang on vrect, not on
* sense, so the loop bench counts them as part of the plant.
XCC vrect gate cap_cmim w=25u l=25u $ 0.94 pF: against about 1 pF of gate and drain load, so the gate follows half the ripple
XRG gate vss vss rhigh w=1u l=28u b=0 $ 40 kohm: 1.6 V at 40 uA, about 50 ns with the gate capacitance

* sensing divider
XRT sense tap vss rhigh w=0.5u l=1238u b=0 $ 3.66 Mohm: 6 Mohm in all, 0.4 uA at 2.4 V
XRB tap vss vss rhigh w=0.5u l=791u b=0 $ 2.34 Mohm: tap at VREF for a 3.08 V peak
XCT sense tap cap_cmim w=29.2u l=29.2u $ 1.28 pF: same ratio as the resistors
XCB tap vss cap_cmim w=36.5u l=36.5u $ 2.0 pF: large against about 50 fF of rhigh and gate load on the tap

* amplifier
* The pair runs from its resistor tail before the bias exists, so it is also the bias-free
* clamp. The capacitor on the tail holds the source node, and a fast tap edge then
* switches far more than the tail current into the mirror.
XMD y tap tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1 um: weak inversion at 0.2 uA
XMR vrect vref tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1 um: as XMD
XRS tail vss vss rhigh w=0.5u l=338u b=0 $ 1 Mohm: 0.47 uA of tail without the bias
XCS tail vss cap_cmim w=26u l=26u $ 1 pF: holds the tail node through a 10 ns onset edge
XNB ibias ibias vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1 um: 250 nA at 0.62 V, like the other bias consumers
XNT tail ibias vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1 um: 250 nA more tail once the bias runs
XPD y y vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.5 um: mirror input
XPM gate y vrect vrect sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ 200/0.5 um: 40 uA into the gate from 0.2 uA

* slope boost
* Mirror the displacement current of a small capacitor into the tail, so the pair is
* fast while VRECT rises and draws nothing while it is flat.
XCE vrect slope cap_cmim w=14u l=14u $ 0.29 pF: 15 uA at 50 V/us
XNC slope slope vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1 um: mirror input
XNE tail slope vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1 um: 60 uA of tail at a 50 V/us onset

.ends
