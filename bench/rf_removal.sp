PGOOD fall after RF removal, 2 mA load
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source above the holding amplitude, removed at 4 us
* The 2 mA load sits on VRECT, so it is on before the load switch releases and the run can stop early.
xsource rf1 rf2 coil_source amplitude=3.3 stop=4u
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
cstore vrect 0 200p
rload vrect 0 1.2k
cdecouple vout 0 100p
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

.tran 0.5n 8u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(pgood)
run
wrdata rf_removal.dat v(vrect) v(pgood)
.endc
.end
