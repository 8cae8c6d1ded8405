* Load switch

.subckt load_switch vrect pgood vout vss

* Input buffer
XMP1 pgood_b pgood vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on PGOOD, about 3 fF of gate with XMN1 (switch table Cgg, tt)
XMN1 pgood_b pgood vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on PGOOD, minimum width
XMP2 enable pgood_b vrect vrect sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.9 kohm (switch table, pmos, tt) into the 21 fF gate of XMP8
XMN2 enable pgood_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.2 kohm (switch table, nmos, tt) into the 21 fF gate of XMP8

* Release delay
* The reset switch empties the capacitor within tens of ns of PGOOD falling, so every release waits the full delay.
XMP3 charge pgood_b vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, 7 kohm (switch table, pmos, tt), small against the 0.62 Mohm
XR1 charge delay1 vss rhigh w=0.5u l=95u b=0 $ with XR2 0.62 Mohm (tt) into XC1
XR2 delay1 delay vss rhigh w=0.5u l=95u b=0 $ with XR1 0.62 Mohm (tt) into XC1
XC1 delay vss cap_cmim w=16u l=16u $ about 0.39 pF, well above the Schmitt gates: trips 0.27 us after PGOOD at tt, 0.42 us at slow_cold, 0.15 us at fast_hot
XMN3 delay pgood_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reset, 1.2 kohm (switch table, nmos, tt), 0.39 pF in a few ns

* Schmitt trigger on the delay node
XMP4 upper delay vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Schmitt stack, minimum width
XMP5 release_b delay upper vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Schmitt stack, minimum width
XMP6 upper release_b vss vrect sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the hysteresis
XMN4 lower delay vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ Schmitt stack, minimum width
XMN5 release_b delay lower vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ Schmitt stack, minimum width
XMN6 lower release_b vrect vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the hysteresis
XMP7 release release_b vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XMN7 release release_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* Gate driver
* The switch opens through either pull-up at once. It closes through a pull-down limited by 230 kohm against the Miller capacitor, so VOUT rises at about 2.3 V/us
* and the gate reaches the switch's threshold about 0.5 us after the trip at tt.
XMP8 gate enable vrect vrect sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10 um in 5 um fingers: 760 ohm (switch table, pmos, tt) into 1.7 pF and XC2, switch gate to VRECT - 0.5 V within 15 ns
XMP9 gate release vrect vrect sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.6 kohm (switch table, pmos, tt), holds the gate during the delay
XMN8 gate release pull vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, 2.5 kohm (switch table, nmos, tt), small against XR3
XMN9 pull enable limit vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, 2.5 kohm (switch table, nmos, tt), small against XR3
XR3 limit vss vss rhigh w=0.5u l=70u b=0 $ 230 kohm (tt), sets the pull-down current
XC2 gate vout cap_cmim w=35u l=35u $ about 1.8 pF, sets the VOUT slope with the pull-down current; large against the 1.7 pF switch gate, so little of the release goes before VOUT moves
XCP1 gate vss cparasitic c=30f

* Power switch
XMP10 vout gate vrect vrect sg13_hv_pmos w=800u l=0.5u ng=80 as=155p ad=152p ps=851u pd=830.4u $ 800 um in 10 um fingers: 9.6 ohm tt, 10.5 ohm ss at Vsg 2.4 V (switch table, pmos), about 16 ohm at Vsg 1.6 V, ss -20 C, 25 ohm allowed

.ends load_switch
