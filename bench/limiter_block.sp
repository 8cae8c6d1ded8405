Limiter block with the real rectifier at 5 V peak
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp
.include ../circuit/bias.sp
.include ../circuit/early_bias.sp
.include ../circuit/limiter.sp

.param amplitude=5 onset=10n

* source network from rest
Vsource drive rf2 sin(0 {amplitude} 13.56e6 {onset} 0 0)
Rcoil drive coil 20
Lcoil coil tuned 4.7u
Ctune tuned rf1 29.31p

* rectifier with its active diodes, large segments on the clamp output
XRECT rf1 rf2 vrect gs1 gs2 gl1 gl2 hold1 hold2 0 rectifier
XAD1 rf1 vrect gs1 gl1 hold1 enable clamp ib_ad1 0 active_diode
XAD2 rf2 vrect gs2 gl2 hold2 enable clamp ib_ad2 0 active_diode
Cstore vrect 0 200p

* early bias and hand-over enable, with PGOOD low because the detector is not in this bench
XEARLY vrect vref 0 clamp ib_ad1 ib_ad2 enable 0 early_bias
Cenable enable 0 30f

* bias, with the detector's share on its own diode
XBIAS vrect ib_lim ib_pg 0 bias
XLPG ib_pg ib_pg 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference behind 10 kohm
Vreference reference 0 {vref}
Rreference reference vref 10k

* limiter, sense tied to vrect as at the top level
Vlimiter vrect limiter_supply 0
XLIM limiter_supply limiter_supply vref ib_lim clamp 0 limiter
Cclamp clamp 0 20f

* Drive VRECT from the bench for the start-up ramp and the idle run
* The ramp reaches 1.85 V in 0.3 us as a 2.2 V start-up does, then 2.4 V for the idle figures.
* Rhold is 1 Tohm during the onset run.
Vhold held 0 pwl(0 0 0.3u 1.85 1u 1.85 1.1u 2.4 6u 2.4)
Rhold held vrect 1e12

.control
set num_threads=1

* run the onset at 0 degrees
echo "run: onset at 0 degrees, 5 V peak"
save v(vrect) v(clamp) i(Vlimiter)
tran 0.1n 2.5u 0 0.1n
let vrect_max = -1
meas tran vrect_max max v(vrect)
if vrect_max > 0
  echo "vrect_max_v = $&vrect_max"
end

* lowest cycle mean from one period after VRECT first passes 2.5 V until the settled window
let period = 1 / 13.56e6
let t_first = -1
meas tran t_first when v(vrect)=2.5 rise=1
if t_first < 0
  let t_first = 0.2u
end
let start = t_first + period
let dip = 10
let cycle_mean = -1
while start < 1.5u
  let stop = start + period
  meas tran cycle_mean avg v(vrect) from=$&start to=$&stop
  if cycle_mean < dip
    let dip = cycle_mean
  end
  let start = start + period / 4
end
if dip < 10
  echo "vrect_onset_dip_v = $&dip"
end

* steady clamp over the settled window
let clamp_mean = -1
let clamp_low = -1
let clamp_high = -1
let shunt_mean = -1
let clamp_out_low = -1
meas tran clamp_mean avg v(vrect) from=1.5u to=2.5u
meas tran clamp_low min v(vrect) from=1.5u to=2.5u
meas tran clamp_high max v(vrect) from=1.5u to=2.5u
meas tran shunt_mean avg i(Vlimiter) from=1.5u to=2.5u
meas tran clamp_out_low min v(clamp) from=1.5u to=2.5u
if shunt_mean > 0
  let shunt_ma = shunt_mean * 1e3
  echo "vrect_clamp_mean_v = $&clamp_mean"
  echo "vrect_clamp_trough_v = $&clamp_low"
  echo "vrect_clamp_peak_v = $&clamp_high"
  echo "clamp_current_ma = $&shunt_ma"
  echo "clamp_output_min_v = $&clamp_out_low"
end

* bring VRECT up from the bench with RF off, then hold it at 2.4 V
echo "run: start-up ramp to 1.85 V, then idle at 2.4 V, RF off"
alter @Vsource[sin] = [ 0 0 13.56e6 10n 0 0 ]
alter Rhold = 1
save i(Vlimiter) v(clamp) @n.xlim.xms.nsg13_hv_nmos[ids]
tran 1n 6u
let i_startup = -1
let clamp_startup = -1
let i_limiter = -1
let i_shunt = -1
meas tran i_startup max @n.xlim.xms.nsg13_hv_nmos[ids] from=0 to=1u
meas tran clamp_startup max v(clamp) from=0 to=6u
meas tran i_limiter avg i(Vlimiter) from=5u to=6u
meas tran i_shunt avg @n.xlim.xms.nsg13_hv_nmos[ids] from=5u to=6u
if i_startup > -1
  let shunt_startup = i_startup * 1e6
  echo "shunt_startup_ua = $&shunt_startup"
  echo "clamp_startup_max_v = $&clamp_startup"
end
if i_shunt > -1
  let shunt_leak = i_shunt * 1e6
  echo "shunt_leak_ua = $&shunt_leak"
end
if i_limiter > 0
  let iq_lim = i_limiter * 1e6
  echo "iq_lim_ua = $&iq_lim"
end
.endc

.end
