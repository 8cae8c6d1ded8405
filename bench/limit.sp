Limiter at 5 V peak, one onset
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Onset phase, onset time, precharge and length of the run
* The onset at 0 degrees runs 7 us for a settled window of 5 us. The onset at 90 degrees and the
* restart from a 2.5 V precharge run 3 us each, for their onset peaks.
.param phase=0 onset=10n precharge_current=0 stop_time=7u

* Source and bench loads, VOUT unloaded
xsource rf1 rf2 coil_source amplitude=5.0 phase={phase} onset={onset}
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
cstore vrect 0 200p
cdecouple vout 0 100p
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Precharge for the restart run: 5 mA for 100 ns puts 2.5 V on the storage before onset
* A faster precharge turns the shunt on through the limiter's coupling capacitor and stops short of 2.5 V.
iprecharge 0 vrect pwl(0 0 1n {precharge_current} 101n {precharge_current} 102n 0)

.tran 0.1n {stop_time} 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids] v(xdut.gate1) v(xdut.gate2) v(xdut.xrect.well1) v(xdut.xrect.well2) v(xdut.xad1.n1) v(xdut.xad1.n2) v(xdut.xad1.xd) v(xdut.xad1.rflow) v(xdut.xad2.n1) v(xdut.xad2.n2) v(xdut.xad2.xd) v(xdut.xad2.rflow)
run
wrdata limit.dat v(vrect) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids] v(xdut.gate1) v(xdut.gate2) v(xdut.xrect.well1) v(xdut.xrect.well2) v(xdut.xad1.n1) v(xdut.xad1.n2) v(xdut.xad1.xd) v(xdut.xad1.rflow) v(xdut.xad2.n1) v(xdut.xad2.n2) v(xdut.xad2.xd) v(xdut.xad2.rflow)
.endc
.end
