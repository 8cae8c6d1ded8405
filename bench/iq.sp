Quiescent current of bias, detector and limiter
.include ../circuit/active_diode.sp
.include ../circuit/rectifier.sp
.include ../circuit/early_bias.sp

* Blocks under test on the measured supply
* The early bias is counted here, because it runs whenever VRECT is above its hand-over level.
vsupply vrect 0 pwl(0 0 1u 2.4)
xbias vrect ib_lim ib_pg 0 bias
xearly vrect vref pgood clamp ib_ad1 ib_ad2 enable 0 early_bias
xlim vrect vrect vref ib_lim clamp 0 limiter
xpg vrect vref 0 ib_pg pgood 0 pgood
cpgood pgood 0 50f
cclamp clamp 0 40f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

* Active diodes and switches as loads, on a supply of their own
* RF is off; 1 Mohm to vss defines the rf nodes, which the series tuning capacitor leaves floating.
vsupply_rectifier vrect_rectifier 0 pwl(0 0 1u 2.4)
xrect rf1 rf2 vrect_rectifier gs1 gs2 gl1 gl2 hold1 hold2 0 rectifier
xad1 rf1 vrect_rectifier gs1 gl1 hold1 enable clamp ib_ad1 0 active_diode
xad2 rf2 vrect_rectifier gs2 gl2 hold2 enable clamp ib_ad2 0 active_diode
rfloat1 rf1 0 1meg
rfloat2 rf2 0 1meg

.tran 10n 30u 0 20n

.control
set num_threads=1
save i(vsupply)
run
let iq = 1
meas tran iq avg i(vsupply) from=20u to=30u
if iq < 0
  let iq_ua = -iq * 1e6
  echo "iq_ua = $&iq_ua"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc
.end
