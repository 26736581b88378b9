* ota_fc psrr testbench
*------------------------------------------------------------------------------
* psrr.sp           supply rejection of the ota_fc unity-gain buffer
*------------------------------------------------------------------------------
* In the buffer, a supply ripple reaches OUT divided by the loop gain, so the
* rejection is the ratio of the ripple to what appears at OUT. The input
* source and VDD sit on the analysis ground, so the VSS run moves VSS and the
* substrate alone.

.param vdd=1.8 vcm=0.95

Xdut vdd vss inp out out ota_fc
Vdd    vdd   0    dc {vdd} ac 0
Vss    vss   0    dc 0 ac 0
Vcm    inp   0    {vcm}
Cload  out   0    2p

.control
set noaskquit

* ripple on VDD
alter Vdd acmag=1
alter Vss acmag=0
ac dec 10 1 100k
meas ac vdd_out find vdb(out) at=10
meas ac vdd_in find vdb(vdd) at=10
let psrr_vdd_db = vdd_in - vdd_out
print psrr_vdd_db

* ripple on VSS
alter Vdd acmag=0
alter Vss acmag=1
ac dec 10 1 100k
meas ac vss_out find vdb(out) at=10
meas ac vss_in find vdb(vss) at=10
let psrr_vss_db = vss_in - vss_out

print psrr_vss_db
.endc
.end
