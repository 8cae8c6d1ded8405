Start-up from RF onset, both ranges
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Low range at its minimum input
* The load is held off, so VOUT carries no decoupling and its release does not load VRECT.
xsource_low rf1_low rf2_low coil_source amplitude=2.2
xdut_low rf1_low rf2_low vrect_low vout_low pgood_low 0 vref_low 0 patch_rectifier
cstore_low vrect_low 0 200p
cpgood_low pgood_low 0 50f
vref_source_low vref_in_low 0 {vref}
rref_low vref_in_low vref_low 10k

* High range at its minimum input
xsource_high rf1_high rf2_high coil_source amplitude=3.0
xdut_high rf1_high rf2_high vrect_high vout_high pgood_high vrect_high vref_high 0 patch_rectifier
cstore_high vrect_high 0 200p
cpgood_high pgood_high 0 50f
vref_source_high vref_in_high 0 {vref}
rref_high vref_in_high vref_high 10k

* Stop at 6 us to bound CPU time; a start-up slower than about 5.5 us prints no figure and fails its row.
.tran 0.5n 6u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect_low) v(pgood_low) v(rf1_low) v(rf2_low) v(vrect_high) v(pgood_high) v(rf1_high) v(rf2_high)
run
wrdata startup.dat v(vrect_low) v(pgood_low) v(rf1_low) v(rf2_low) v(vrect_high) v(pgood_high) v(rf1_high) v(rf2_high)
.endc
.end
