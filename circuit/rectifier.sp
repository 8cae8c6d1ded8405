* Full-wave rectifier
.subckt rectifier rf1 rf2 vrect gs1 gs2 gl1 gl2 hold1 hold2 vss

* Cross-coupled low side
* 1000 um in 5 um fingers: 19.9 ohm per 120 um at Vgs 2.4 V, so 2.4 ohm (switch table, nmos, tt), 2.8 ohm at ff
XMN1 rf1 rf2 vss vss sg13_hv_nmos w=1000u l=0.6u ng=200 as=191.5p ad=190p ps=1087u pd=1076u
XMN2 rf2 rf1 vss vss sg13_hv_nmos w=1000u l=0.6u ng=200 as=191.5p ad=190p ps=1087u pd=1076u

* Small active segments
* 160 um in 10 um fingers: 64.3 ohm per 120 um, so 48 ohm at Vsg 2.4 V (switch table, pmos, tt)
* 0.33 pF and about 19 ohm of gate (switch table, pmos, tt)
XMPS1 rf1 gs1 vrect well1 sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMPS2 rf2 gs2 vrect well2 sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* Large active segments
* 2400 um in 5 um fingers: 63.2 ohm per 120 um, so 3.2 ohm at Vsg 2.4 V (switch table, pmos, tt), 3.4 ohm at ss
* 5 um fingers keep the gate at 0.8 ohm for 5 pF and the junction near its minimum (switch table, pmos, tt)
XMPL1 rf1 gl1 vrect well1 sg13_hv_pmos w=2400u l=0.5u ng=480 as=457.5p ad=456p ps=2593u pd=2582u
XMPL2 rf2 gl2 vrect well2 sg13_hv_pmos w=2400u l=0.5u ng=480 as=457.5p ad=456p ps=2593u pd=2582u

* Passive devices, gate at the threshold-compensated hold
* 320 um in 5 um fingers. At 1280 um the commutation overshoot fell by only 0.03 V (commutation, tt).
XMPP1 rf1 hold1 vrect well1 sg13_hv_pmos w=320u l=0.5u ng=64 as=62.3p ad=60.8p ps=354.9u pd=344.3u
XMPP2 rf2 hold2 vrect well2 sg13_hv_pmos w=320u l=0.5u ng=64 as=62.3p ad=60.8p ps=354.9u pd=344.3u

* Gate wiring
XCGS1 gs1 vss cparasitic c=30f
XCGS2 gs2 vss cparasitic c=30f
XCGL1 gl1 vss cparasitic c=80f
XCGL2 gl2 vss cparasitic c=80f
XCH1 hold1 vss cparasitic c=30f
XCH2 hold2 vss cparasitic c=30f

* Well selection
* 10 um: 720 ohm at Vsg 2.4 V (switch table, pmos, tt) against about 2 pF of well junction
XMW1A well1 vrect rf1 well1 sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMW1B well1 rf1 vrect well1 sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMW2A well2 vrect rf2 well2 sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMW2B well2 rf2 vrect well2 sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends
