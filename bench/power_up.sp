Power-up into the load and RF removal, 1.6 V range
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* One run serves two benches: power_up reads it up to the removal of the carrier, and rf_removal
* from there on, so the onset and the release of the load are simulated once.

* Source: 3.0 V peak from rest, through the coil network, until the carrier gate closes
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

* Removal timer: 1 V/us into 1 pF once VOUT has reached 90% of a powered VRECT, so released passes
* 3.5 V 3.5 us after the release, and the last 2 us before it start after the release ring has decayed.
* The carrier is then removed through a 10 ns edge, and a second timer ends the run 50 ns after
* PGOOD is low (below half of VRECT or below 0.4 V), which is all that rf_removal reads.
breleased 0 released i = 1u * u(v(vout) - 0.9 * v(vrect)) * u(v(vrect) - 1.5)
creleased released 0 1p
rreleased released 0 1e12
bcarrier carrier 0 v = min(1, max(0, (3.51 - v(released)) / 0.01))
bafter 0 after i = 1u * u(0.5 - v(carrier)) * max(u(0.5 * v(vrect) - v(pgood)), u(0.4 - v(pgood)))
cafter after 0 1p
rafter after 0 1e12

.tran 0.5n 10u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vout) v(pgood) v(carrier) v(after)
stop when v(after) > 0.05
run
wrdata power_up.dat v(vrect) v(vout) v(pgood) v(carrier)
.endc
.end
