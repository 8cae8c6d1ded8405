Limiter clamp after an RF onset, one run
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Amplitude, onset phase, onset time, precharge, range and length of the run
* The onset at 0 degrees runs 4.5 us, and its last 2 us are read as steady clamp. The onset at
* 90 degrees and the restart from a 2.5 V precharge end at 0.75 us, once their onset peaks have passed
* (within 0.25 us of onset at tt and slow_cold). Steady clamp is read in the 0 degree run alone,
* which also holds the largest stress at tt and slow_cold.
* strap_high = 1 moves the RANGE strap from vss to VRECT, and held_rate = 1u then ends the run
* once PGOOD has been high for 1 us.
.param amplitude=5.0 phase=0 onset=10n precharge_current=0 stop_time=4.5u strap_high=0 held_rate=0

* Source and bench loads, VOUT unloaded
xsource rf1 rf2 coil_source amplitude={amplitude} phase={phase} onset={onset}
xdut rf1 rf2 vrect vout pgood range vref 0 patch_rectifier
rstrap_low range 0 {1e-3 + 1e12 * strap_high}
rstrap_high range vrect {1e12 - (1e12 - 1e-3) * strap_high}
cstore vrect 0 200p
cdecouple vout 0 100p
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Precharge for the restart run: 5 mA for 100 ns puts 2.5 V on the storage before onset
* A faster precharge turns the shunt on through the limiter's coupling capacitor and stops short of 2.5 V.
iprecharge 0 vrect pwl(0 0 1n {precharge_current} 101n {precharge_current} 102n 0)

* Stop timer, charging at held_rate per volt while PGOOD is high above 1 V of VRECT
bheld 0 held i = {held_rate} * u(v(pgood) - 0.5 * v(vrect)) * u(v(vrect) - 1)
cheld held 0 1p
rheld held 0 1e12

.tran 0.1n {stop_time} 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(pgood) v(held) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids] v(xdut.gs1) v(xdut.gs2) v(xdut.gl1) v(xdut.gl2) v(xdut.hold1) v(xdut.hold2) v(xdut.xrect.well1) v(xdut.xrect.well2) v(xdut.xad1.n1) v(xdut.xad1.n2) v(xdut.xad1.xd) v(xdut.xad1.rflow) v(xdut.xad2.n1) v(xdut.xad2.n2) v(xdut.xad2.xd) v(xdut.xad2.rflow)
stop when v(held) > 1
run
wrdata limit.dat v(vrect) v(pgood) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids] v(xdut.gs1) v(xdut.gs2) v(xdut.gl1) v(xdut.gl2) v(xdut.hold1) v(xdut.hold2) v(xdut.xrect.well1) v(xdut.xrect.well2) v(xdut.xad1.n1) v(xdut.xad1.n2) v(xdut.xad1.xd) v(xdut.xad1.rflow) v(xdut.xad2.n1) v(xdut.xad2.n2) v(xdut.xad2.xd) v(xdut.xad2.rflow)
.endc
.end
