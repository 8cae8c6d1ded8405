PGOOD fall after RF removal, 2 mA drawn through the load switch
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source: 1.6 V range at 3.0 V peak, as in power_up
* The carrier is removed 1 us after VOUT has reached 90% of VRECT, because the release delay
* runs from 0.7 us (fast_hot) to 1.8 us (slow_cold).
bsource drive rf2 v = 3.0 * sin(2 * pi * 13.56e6 * (time - 10n)) * min(1, max(0, (time - 10n) / 1n))
+ * v(carrier)
xtank drive rf1 coil_tank
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
cstore vrect 0 200p
cdecouple vout 0 100p
rload vout 0 1.2k
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Removal timer: 1 V/us into 1 pF while VOUT is released, so released passes 1 V after 1 us of release
* and keeps its charge when VOUT falls. After removal a second timer ends the run 1.5 us later.
bcharge 0 released i = 1u * u(v(vout) - 0.9 * v(vrect)) * u(v(vrect) - 1.5)
creleased released 0 1p
rreleased released 0 1e12
bcarrier carrier 0 v = min(1, max(0, (1.01 - v(released)) / 0.01))
bafter 0 after i = 1u * u(0.5 - v(carrier))
cafter after 0 1p
rafter after 0 1e12

.tran 0.5n 7u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vout) v(pgood) v(carrier) v(after)
stop when v(after) > 1.5
run
wrdata rf_removal.dat v(vrect) v(vout) v(pgood) v(carrier)
.endc
.end
