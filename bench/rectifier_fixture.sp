* Rectifier block fixture: source network, cells, storage, load and stand-ins, shared by the
* rectifier_block and rectifier_active decks, which include the cells themselves
* Source network from rest
Vs sp rf2 SIN(0 2.2 13.56e6 0 0 0)
Rc sp s1 20
Lc s1 s2 4.7u
Cc s2 rf1 29.31p

* Cells
xrect rf1 rf2 vr gs1 gs2 gl1 gl2 hold1 hold2 0 rectifier
Vsense vr vrect 0
xad1 rf1 vad gs1 gl1 hold1 en large ib1 0 active_diode
xad2 rf2 vad gs2 gl2 hold2 en large ib2 0 active_diode
Vad vrect vad 0

* Storage and load
Cs vrect 0 200p
Rl vrect 0 1e12
* 32 uA once VRECT passes 0.1 V, so the unpowered operating point at time zero is not driven negative
Bl vrect 0 i = {il} * min(1, max(0, v(vrect) / 0.1))
.param il=32u

* Bias stand-in for this block testbench only, early_bias feeds these pins in the full circuit
* They follow VRECT up to 0.5 V for the same reason
Bb1 vrect ib1 i = {ib} * min(1, max(0, v(vrect) / 0.5))
Bb2 vrect ib2 i = {ib} * min(1, max(0, v(vrect) / 0.5))
.param ib=0

* Enable and large stand-ins at the VRECT level, each with a 1 ns edge through 10 kohm
Venc enc 0 PULSE(0 0 1u 1n 1n 1 2)
Ben enx 0 V = v(vrect) * v(enc)
Ren enx en 10k
Vlgc lgc 0 0
Blg lgx 0 V = v(vrect) * v(lgc)
Rlg lgx large 10k

* Shunt stand-in for the overload run, disconnected until then
Vhold vh 0 2.7
Rhold vrect vh {rhold}
.param rhold=1e9
