Limiter block with the real rectifier at 5 V peak
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp
.include ../circuit/bias.sp
.include ../circuit/limiter.sp

.param amplitude=5 onset=10n

* source network from rest
Vsource drive rf2 sin(0 {amplitude} 13.56e6 {onset} 0 0)
Rcoil drive coil 20
Lcoil coil tuned 4.7u
Ctune tuned rf1 29.31p

* rectifier with active diodes, enabled through 10 kohm once VRECT is up
XRECT rf1 rf2 vrect gate1 gate2 0 rectifier
XAD1 rf1 vrect gate1 enable ib_ad1 0 active_diode
XAD2 rf2 vrect gate2 enable ib_ad2 0 active_diode
Renable vrect enable 10k
Cstore vrect 0 200p

* bias, with the detector's share on its own diode
XBIAS vrect ib_ad1 ib_ad2 ib_lim ib_pg 0 bias
XLPG ib_pg ib_pg 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference behind 10 kohm
Vreference reference 0 {vref}
Rreference reference vref 10k

* limiter, sense tied to vrect as at the top level
Vlimiter vrect limiter_supply 0
XLIM limiter_supply limiter_supply vref ib_lim 0 limiter

* Hold VRECT from the bench for the idle run. Rhold is 1 Tohm during the onset run.
Vhold held 0 pwl(0 0 50n {vdd})
Rhold held vrect 1e12

.control
set num_threads=1

* run the onset at 0 degrees
echo "run: onset at 0 degrees, 5 V peak"
save v(vrect) v(rf1) v(rf2) v(gate1) v(gate2) i(Vlimiter)
tran 0.1n 3.5u 0 0.1n
let vrect_max = -1
let rf1_max = -1
let rf2_max = -1
let t_shunt = -1
meas tran vrect_max max v(vrect)
meas tran rf1_max max v(rf1)
meas tran rf2_max max v(rf2)
meas tran t_shunt when i(Vlimiter)=1m rise=1
if vrect_max > 0
  echo "vrect_max_v = $&vrect_max"
end

* VRECT where the shunt first passes 1 mA
if t_shunt > 0
  let clamp_level = -1
  meas tran clamp_level find v(vrect) when i(Vlimiter)=1m rise=1
  if clamp_level > 0
    echo "clamp_vrect_v = $&clamp_level"
  end
end

* delay from VRECT passing 3.3 V to the shunt passing 1 mA, zero if the shunt led
if (vrect_max > 3.3) & (t_shunt > 0)
  let t_pass = -1
  meas tran t_pass when v(vrect)=3.3 rise=1
  if t_pass > 0
    let clamp_delay = (t_shunt - t_pass) * 1e9
    if clamp_delay < 0
      let clamp_delay = 0
    end
    echo "clamp_delay_ns = $&clamp_delay"
  end
else
  echo "VRECT stayed below 3.3 V: no clamp delay"
end

* largest gate-drain voltage of the cross-coupled pair and of the PMOS switches
let swing = abs(v(rf1) - v(rf2))
let gate_drain1 = abs(v(gate1) - v(rf1))
let gate_drain2 = abs(v(gate2) - v(rf2))
let swing_max = -1
let gate_drain1_max = -1
let gate_drain2_max = -1
meas tran swing_max max swing
meas tran gate_drain1_max max gate_drain1
meas tran gate_drain2_max max gate_drain2
if (swing_max > 0) & (gate_drain1_max > 0) & (gate_drain2_max > 0)
  let stress = swing_max
  if gate_drain1_max > stress
    let stress = gate_drain1_max
  end
  if gate_drain2_max > stress
    let stress = gate_drain2_max
  end
  if rf1_max > stress
    let stress = rf1_max
  end
  if rf2_max > stress
    let stress = rf2_max
  end
  echo "stress_v = $&stress"
end

* steady clamp once the active diodes run
let shunt_mean = -1
let vrect_low = -1
let vrect_high = -1
meas tran shunt_mean avg i(Vlimiter) from=2.5u to=3.5u
meas tran vrect_low min v(vrect) from=2.5u to=3.5u
meas tran vrect_high max v(vrect) from=2.5u to=3.5u
if shunt_mean > 0
  let shunt_ma = shunt_mean * 1e3
  echo "clamp_current_ma = $&shunt_ma"
  echo "clamp_vrect_min_v = $&vrect_low"
  echo "clamp_vrect_peak_v = $&vrect_high"
end

* hold VRECT at 2.4 V with RF off
echo "run: idle at 2.4 V, RF off"
alter @Vsource[sin] = [ 0 0 13.56e6 10n 0 0 ]
alter Rhold = 1
save i(Vlimiter) @n.xlim.xms.nsg13_hv_nmos[ids]
tran 10n 5u
let i_limiter = -1
let i_shunt = -1
meas tran i_limiter avg i(Vlimiter) from=4u to=5u
meas tran i_shunt avg @n.xlim.xms.nsg13_hv_nmos[ids] from=4u to=5u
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
