Limiter block: shunt leakage and idle current with VRECT from the bench, RF off
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp
.include ../circuit/bias.sp
.include ../circuit/early_bias.sp
.include ../circuit/limiter.sp
* The 5 V onset run is in limiter_onset, which no row uses, so CI does not run it.
.include limiter_fixture.sp

.control
set num_threads=1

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

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
