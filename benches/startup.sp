* ota_fc start-up testbench
*------------------------------------------------------------------------------
* startup.sp        core current after a fast and a slow supply ramp
*------------------------------------------------------------------------------
* Three copies of the block: Xref on a steady supply gives the operating
* point, Xfast and Xslow see the supply ramped from 0 V in 1 us and in 1 ms.
* The current of the core is read as the voltage on RS, which is linear in
* it. The nodeset puts Xref in the conducting state, so a block whose
* start-up fails is compared with the state that it should have reached.

.param vdd=1.8 vcm=0.95

Xref   vref  0 inpr  outr  outr  ota_fc
Xfast  vfast 0 inpf  outf  outf  ota_fc
Xslow  vslow 0 inps  outs  outs  ota_fc
Vref   vref  0    {vdd}
Vfast  vfast 0    pwl(0 0 1u {vdd})
Vslow  vslow 0    pwl(0 0 1m {vdd})
Vinr   inpr  0    {vcm}
Vinf   inpf  0    pwl(0 0 1u {vcm})
Vins   inps  0    pwl(0 0 1m {vcm})
Cr     outr  0    2p
Cf     outf  0    2p
Cs     outs  0    2p
.nodeset v(xref.vgn)=0.6

.control
set noaskquit
tran 0.2u 1.2m
meas tran rs_ref  find v(xref.rs)  at=1.2m
meas tran rs_fast find v(xfast.rs) at=0.2m
meas tran rs_slow find v(xslow.rs) at=1.2m
let startup_fast_pct = 100*abs(rs_fast/rs_ref - 1)
let startup_slow_pct = 100*abs(rs_slow/rs_ref - 1)
let iref_error_pct = startup_fast_pct
if startup_slow_pct > startup_fast_pct
  let iref_error_pct = startup_slow_pct
end
print startup_fast_pct
print startup_slow_pct
print iref_error_pct
.endc
.end
