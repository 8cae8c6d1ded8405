Power-up into the load, 2.4 V range
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source and bench loads, RANGE strapped to vrect
xsource rf1 rf2 coil_source amplitude={amplitude}
xdut rf1 rf2 vrect vout pgood vrect vref 0 patch_rectifier
cstore vrect 0 200p
cdecouple vout 0 100p
rload vout 0 1.2k
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

.tran 0.5n 20u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vout) v(pgood)
run

* Write the waveform under the name that the power_up measurement reads
wrdata power_up.dat v(vrect) v(vout) v(pgood)
.endc
.end
