* ota_fc start-up testbench
*------------------------------------------------------------------------------
* startup.sp        core current after a fast and a slow supply ramp
*------------------------------------------------------------------------------
* The operating point at the steady supply is the reference; then the supply
* ramps from 0 V in 1 us and, after a reset, in 1 ms. The input follows the
* supply at the ratio VCM/VDD. The core's current is read as the voltage on
* RS, which is linear in it. The nodeset puts the operating point in the
* conducting state, so a block whose start-up fails is compared with the
* state that it should have reached. The start-up must also let go: its
* node st, which holds the pull-down MST1 on, must be low after each ramp.

.param vdd=1.8 vcm=0.95 ramp=1u

Xdut vdd 0 inp out out ota_fc
Vdd    vdd   0    dc {vdd} pwl(0 0 {ramp} {vdd})
Ein    inp   0    vdd 0 {vcm/vdd}
Cload  out   0    2p
.nodeset v(xdut.vgn)=0.6

.control
set noaskquit
op
let rs_op = v(xdut.rs)
tran 1u 0.2m
meas tran rs_fast find v(xdut.rs) at=0.2m
meas tran st_fast find v(xdut.st) at=0.2m
alterparam ramp=1m
reset
tran 10u 1.2m
meas tran rs_slow find v(xdut.rs) at=1.2m
meas tran st_slow find v(xdut.st) at=1.2m
let startup_fast_pct = 100*abs(tran1.rs_fast/op1.rs_op - 1)
let startup_slow_pct = 100*abs(rs_slow/op1.rs_op - 1)
let iref_error_pct = startup_fast_pct
if startup_slow_pct > startup_fast_pct
  let iref_error_pct = startup_slow_pct
end
let rs_ref = op1.rs_op
print rs_ref
print startup_fast_pct
print startup_slow_pct
print iref_error_pct
let st_release_v = tran1.st_fast
if st_slow > tran1.st_fast
  let st_release_v = st_slow
end
print st_release_v
.endc
.end
