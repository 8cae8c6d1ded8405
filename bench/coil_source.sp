* Coil source network
* Series-tuned coil: Q 20 at 13.56 MHz, so the open-circuit amplitude at rf1-rf2 equals the source's.

* The coil and its tuning capacitor, between the ideal drive and rf1
.subckt coil_tank drive rf1
rcoil drive coil 20
lcoil coil tuned 4.7u
ctune tuned rf1 29.31p
.ends coil_tank

* The carrier starts at onset with the given phase and ends at stop, each through a 1 ns edge.
.subckt coil_source rf1 rf2 amplitude=2.2 phase=0 onset=10n stop=1
bsource drive rf2 v = {amplitude} * sin(2 * pi * 13.56e6 * (time - {onset}) + {phase} * pi / 180)
+ * min(1, max(0, (time - {onset}) / 1n)) * min(1, max(0, ({stop} - time) / 1n))
xtank drive rf1 coil_tank
.ends coil_source

* The same network with the amplitude lowered from ramp_start on: first at fast_rate (V/s) down to knee,
* then at rate (V/s) down to lowest
.subckt coil_source_ramp rf1 rf2 amplitude=3.0 onset=10n ramp_start=1 rate=0 lowest=0 knee=3.0 fast_rate=1
bsource drive rf2 v = max({lowest}, max({knee}, {amplitude} - {fast_rate} * max(0, time - {ramp_start}))
+ - {rate} * max(0, time - {ramp_start} - ({amplitude} - {knee}) / {fast_rate}))
+ * sin(2 * pi * 13.56e6 * (time - {onset})) * min(1, max(0, (time - {onset}) / 1n))
xtank drive rf1 coil_tank
.ends coil_source_ramp
