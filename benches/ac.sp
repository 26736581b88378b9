* ota_fc ac testbench
*------------------------------------------------------------------------------
* ac.sp             loop gain of ota_fc by Tian's probe
*------------------------------------------------------------------------------
* The buffer loop is broken at OUT by a zero-volt probe Vprobe (fb to OUT) and
* a current probe Iprobe into fb. Run 1 injects voltage, run 2 current:
*   Tv = -v(OUT)/v(fb)                 Ti = i(Vprobe)/(1 - i(Vprobe))
*   T  = (Tv*Ti - 1)/(2 + Tv + Ti)
* The sign-off supplies the models, the cell and the corner's parameters.
* amats loads sets cload to other loads.

.param vdd=1.8 vcm=0.95 cload=2p

Xdut vdd 0 inp fb out ota_fc
Vdd    vdd   0    {vdd}
Vcm    inp   0    {vcm}
Vprobe fb    out  dc 0 ac 0
Iprobe 0     fb   dc 0 ac 0
Cload  out   0    {cload}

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
