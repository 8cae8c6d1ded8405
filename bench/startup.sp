Start-up from RF onset, one range
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Range and input, the 1.6 V range at its minimum by default
* strap_high = 1 moves the RANGE strap from vss to VRECT, through bench resistors of 1 milliohm.
.param amplitude=2.2 strap_high=0

* Source and bench loads
* The load is held off, so VOUT carries no decoupling and its release does not load VRECT.
xsource rf1 rf2 coil_source amplitude={amplitude}
xdut rf1 rf2 vrect vout pgood range vref 0 patch_rectifier
rstrap_low range 0 {1e-3 + 1e12 * strap_high}
rstrap_high range vrect {1e12 - (1e12 - 1e-3) * strap_high}
cstore vrect 0 200p
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Stop rule: one timer charges at 1 V/us while PGOOD is high, the other while the first active diode
* is out of its passive mode, and the run ends once PGOOD has been high for 0.3 us and the active diodes
* have run for 0.5 us, so PGOOD has held through the hand-over to active rectification. The largest
* stress of either range comes before that at every corner. A rise after 10 us prints no figure and
* fails its row. The timers only run above 1 V of VRECT, because at the operating point every node is
* a few microvolts and either can be the larger.
bheld 0 held i = 1u * u(v(pgood) - 0.5 * v(vrect)) * u(v(vrect) - 1)
cheld held 0 1p
rheld held 0 1e12
bactive 0 active i = 1u * u(v(xdut.xad1.ready) - 0.5 * v(vrect)) * u(v(vrect) - 1)
cactive active 0 1p
ractive active 0 1e12
bdecided decided 0 v = min(v(held) / 0.3, v(active) / 0.5)

.tran 0.5n 10.5u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(pgood) v(rf1) v(rf2) v(xdut.gs1) v(xdut.gs2) v(xdut.gl1) v(xdut.gl2) v(xdut.hold1) v(xdut.hold2) v(xdut.xrect.well1) v(xdut.xrect.well2) v(xdut.xad1.n1) v(xdut.xad1.n2) v(xdut.xad1.xd) v(xdut.xad1.rflow) v(xdut.xad2.n1) v(xdut.xad2.n2) v(xdut.xad2.xd) v(xdut.xad2.rflow) v(decided)
stop when v(decided) > 1
run
wrdata startup.dat v(vrect) v(pgood) v(rf1) v(rf2) v(xdut.gs1) v(xdut.gs2) v(xdut.gl1) v(xdut.gl2) v(xdut.hold1) v(xdut.hold2) v(xdut.xrect.well1) v(xdut.xrect.well2) v(xdut.xad1.n1) v(xdut.xad1.n2) v(xdut.xad1.xd) v(xdut.xad1.rflow) v(xdut.xad2.n1) v(xdut.xad2.n2) v(xdut.xad2.xd) v(xdut.xad2.rflow)
.endc
.end
