Limiter at 5 V peak from onset and on restart
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source and bench loads, VOUT unloaded
.param phase=0 onset=10n precharge_current=0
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

.tran 0.1n 7u 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids]

* Onset at 0 degrees, with a settled window of 5 us
run
wrdata limit_onset0.dat v(vrect) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids]

* Onset at 90 degrees, 3 us for the onset peak
alterparam phase = 90
reset
tran 0.1n 3u 0 0.1n
wrdata limit_onset90.dat v(vrect) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids]

* Restart with VRECT precharged to 2.5 V
alterparam phase = 0
alterparam onset = 150n
alterparam precharge_current = 5m
reset
tran 0.1n 3u 0 0.1n
wrdata limit_restart.dat v(vrect) v(rf1) v(rf2) @n.xdut.xlim.xms.nsg13_hv_nmos[ids]
.endc
.end
