Limiter at 5 V peak from onset and on restart
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Relax the relative tolerance for the whole circuit
* At 1e-4 a 12 us run takes about 1.5 times as long. At 1e-3 the power-up run stopped on a time step too small.
.option reltol=3e-4

* Source and bench loads, VOUT unloaded
.param phase=0 onset=10n precharge_current=0
xsource rf1 rf2 coil_source amplitude=5.0 phase={phase} onset={onset}
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
cstore vrect 0 200p
cdecouple vout 0 100p
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Precharge for the restart run: 50 mA for 10 ns puts 2.5 V on the storage before onset
iprecharge 0 vrect pwl(0 0 1n {precharge_current} 11n {precharge_current} 12n 0)

.tran 0.1n 7u 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(rf1) v(rf2)

* Onset at 0 degrees
run
wrdata limit_onset0.dat v(vrect) v(rf1) v(rf2)

* Onset at 90 degrees
alterparam phase = 90
reset
run
wrdata limit_onset90.dat v(vrect) v(rf1) v(rf2)

* Restart with VRECT precharged to 2.5 V
alterparam phase = 0
alterparam onset = 50n
alterparam precharge_current = 50m
reset
run
wrdata limit_restart.dat v(vrect) v(rf1) v(rf2)
.endc
.end
