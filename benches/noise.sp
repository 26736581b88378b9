* ota_fc noise testbench
*------------------------------------------------------------------------------
* noise.sp          input-referred noise of the ota_fc unity-gain buffer
*------------------------------------------------------------------------------
* The band stops at 10 MHz, under the buffer's bandwidth, so referring the
* output noise to Vcm divides by a gain near one. ngspice's noise analysis
* does not run under KLU, which the other benches use, so this deck asks for
* the sparse solver.

.param vdd=1.8 vcm=0.95

Xdut vdd 0 inp out out ota_fc
Vdd    vdd   0    {vdd}
Vcm    inp   0    dc {vcm} ac 1
Cload  out   0    2p

.option sparse

.control
set noaskquit
noise v(out) Vcm dec 20 1k 10meg
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
.end
