Power-up into the load, 1.6 V range
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source and bench loads
xsource rf1 rf2 coil_source amplitude=3.0
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
cstore vrect 0 200p
cdecouple vout 0 100p
rload vout 0 1.2k
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Stop rule: the timer charges at 1 V/us once VOUT has reached 90% of a powered VRECT, and the run
* ends 3.5 us after the release, so the last 2 us start after the release ring has decayed.
breleased 0 released i = 1u * u(v(vout) - 0.9 * v(vrect)) * u(v(vrect) - 1.5)
creleased released 0 1p
rreleased released 0 1e12

.tran 0.5n 8u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vout) v(pgood)
save v(released)
stop when v(released) > 3.5
run
wrdata power_up.dat v(vrect) v(vout) v(pgood)
.endc
.end
