Loaded hold of the 1.6 V range, 2 mA as VRECT falls towards the falling threshold
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source: 3.0 V peak, as in power_up, brings PGOOD up and carries the release of the load;
* from 3.5 us the amplitude falls at 1 V/us to 2.6 V, where VRECT is still about 0.3 V above the hold
* figure, and from there by 0.15 V each microsecond (about 11 mV a carrier cycle), so VRECT passes
* 1.6 V slowly with the active diodes carrying 2 mA. The slow part starts 2.7 us before PGOOD falls,
* about six times the coil network's envelope time constant of 0.47 us. VOUT has followed VRECT by
* 3.2 us after onset at slow_cold, the slowest corner, so the input falls only after the release.
xsource rf1 rf2 coil_source_ramp amplitude=3.0 ramp_start=3.5u knee=2.6 fast_rate=1e6 rate=1.5e5 lowest=1.8
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
cstore vrect 0 200p
* 2 mA at 1.6 V behind the load switch, with the decoupling of power_up
cdecouple vout 0 100p
rload vout 0 800
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Stop rule: the first timer runs while VOUT follows a powered VRECT, the second once PGOOD is low
* after that, and the run ends 0.1 us after PGOOD falls, near 6.6 us at tt. The hold window ends where
* PGOOD falls, so nothing after that is read.
breleased 0 released i = 1u * u(v(vout) - 0.9 * v(vrect)) * u(v(vrect) - 1.5)
creleased released 0 1p
rreleased released 0 1e12
bfallen 0 fallen i = 1u * u(v(released) - 0.1) * u(0.5 * v(vrect) - v(pgood))
cfallen fallen 0 1p
rfallen fallen 0 1e12

.tran 0.5n 10u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vout) v(pgood)
save v(fallen)
stop when v(fallen) > 0.1
run
wrdata hold_low.dat v(vrect) v(vout) v(pgood)

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc
.end
