* ota_fc feedback testbench
*------------------------------------------------------------------------------
* feedback.sp       loop gain of ota_fc closed by a divider, by Tian's probe
*------------------------------------------------------------------------------
* As ac.sp, with OUT fed back to INN through Rtop and Ctop in parallel and INN
* returned through Rbottom and Cbottom to a source at vcm, so that OUT sits at
* vcm whatever the ratio. amats loads sets the divider and the load.

.param vdd=1.8 vcm=0.95 cload=2p rtop=50k rbottom=50k ctop=0 cbottom=0

Xdut    vdd  0    inp  inn  out ota_fc
Vdd     vdd  0    {vdd}
Vcm     inp  0    {vcm}
Vref    ref  0    {vcm}
Vprobe  fb   out  dc 0 ac 0
Iprobe  0    fb   dc 0 ac 0
Rtop    fb   inn  {rtop}
Ctop    fb   inn  {ctop}
Rbottom inn  ref  {rbottom}
Cbottom inn  ref  {cbottom}
Cload   out  0    {cload}

.control
set noaskquit

* voltage injection
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 1 1g
let tv = -v(out)/v(fb)

* current injection
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 1g
let ti = i(Vprobe)/(1 - i(Vprobe))

let tloop = (ac1.tv*ti - 1)/(2 + ac1.tv + ti)
let tloop_db = db(tloop)
let tloop_ph = 180/pi*cph(tloop)
meas ac dc_gain_db find tloop_db at=10
meas ac ugb_hz when tloop_db=0 fall=1
meas ac ph_ugb find tloop_ph at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + ph_ugb
print dc_gain_db
print ugb_mhz
print pm_deg
.endc
.end
