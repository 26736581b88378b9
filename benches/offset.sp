* ota_fc offset testbench
*------------------------------------------------------------------------------
* offset.sp         input offset of the ota_fc unity-gain buffer
*------------------------------------------------------------------------------
* In the buffer, OUT - INP is the input offset less VCM over the loop gain,
* under 1 mV here, which the sigma over samples does not see.

.param vdd=1.8 vcm=0.95

Xdut vdd 0 inp out out ota_fc
Vdd    vdd   0    {vdd}
Vcm    inp   0    {vcm}
Cload  out   0    2p

.control
set noaskquit
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc
.end
