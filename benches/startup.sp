* ota_fc start-up testbench
*------------------------------------------------------------------------------
* startup.sp        core current after a fast and a slow supply ramp
*------------------------------------------------------------------------------
* The operating point at the steady supply is the reference. The supply then
* ramps from 0 V in 1 us and, after a reset, in 1 ms. During each ramp the
* core is held in its zero-current state, as a dead core would be, with the
* PMOS mirror's gate vgp at VDD and the NMOS gate vgn at VSS. The hold is
* released over 1 us after the ramp, so only the start-up circuit can move
* the core. A free core can start from the ramp itself, which would hide a
* missing start-up. The input follows the supply at the ratio VCM/VDD.
*
* The core's current is read as the voltage on RS, which is linear in it.
* The nodeset puts the operating point in the conducting state, so a block
* whose start-up fails is compared with the state that it should have
* reached. The start-up must also let go: its node st, which holds the
* pull-down MST1 on, must be low after each ramp.

.param vdd=1.8 vcm=0.95 ramp=1u ghold=1

Xdut vdd 0 inp out out ota_fc
Vdd    vdd   0    dc {vdd} pwl(0 0 {ramp} {vdd})
Ein    inp   0    vdd 0 {vcm/vdd}
Cload  out   0    2p

* dead-core hold
* Each hold is a conductance to its rail that falls to exactly zero, so no
* off-state leakage of a switch is left on the core's gates after release.
Vhold  hold  0    dc 0 pwl(0 1 {ramp} 1 {ramp+1u} 0)
Bvgp   xdut.vgp vdd  i = {ghold}*v(hold)*v(xdut.vgp, vdd)
Bvgn   xdut.vgn 0    i = {ghold}*v(hold)*v(xdut.vgn)

.nodeset v(xdut.vgn)=0.6

.control
set noaskquit
op
let rs_op = v(xdut.rs)

* fast ramp
tran 1u 0.2m
meas tran rs_held_fast find v(xdut.rs) at=1u
meas tran rs_fast find v(xdut.rs) at=0.2m
meas tran st_fast find v(xdut.st) at=0.2m

* slow ramp
alterparam ramp=1m
reset
tran 10u 1.2m
meas tran rs_held_slow find v(xdut.rs) at=1m
meas tran rs_slow find v(xdut.rs) at=1.2m
meas tran st_slow find v(xdut.st) at=1.2m

* figures
let rs_ref = op1.rs_op
let held_fast_pct = 100*abs(tran1.rs_held_fast/rs_ref)
let held_slow_pct = 100*abs(rs_held_slow/rs_ref)
let startup_fast_pct = 100*abs(tran1.rs_fast/rs_ref - 1)
let startup_slow_pct = 100*abs(rs_slow/rs_ref - 1)
let iref_error_pct = startup_fast_pct
if startup_slow_pct > startup_fast_pct
  let iref_error_pct = startup_slow_pct
end
let st_release_v = tran1.st_fast
if st_slow > tran1.st_fast
  let st_release_v = st_slow
end
print rs_ref
print held_fast_pct
print held_slow_pct
print startup_fast_pct
print startup_slow_pct

* A core that conducts at release was not held dead, so the run gives no
* figures and its rows fail.
if held_fast_pct < 1 & held_slow_pct < 1
  print iref_error_pct
  print st_release_v
else
  echo startup: core not dead at release
end
.endc
.end
