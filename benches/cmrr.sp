* ota_fc cmrr testbench
*------------------------------------------------------------------------------
* cmrr.sp           common-mode rejection of ota_fc, loop closed for DC
*------------------------------------------------------------------------------
* Lfb closes the buffer loop at DC only and Cfb ties INN to the common-mode
* source at 10 Hz, so the ac runs see the open-loop block at the buffer's
* operating point. Run 1 drives both inputs, run 2 INP alone.

.param vdd=1.8 vcm=0.95

Xdut vdd 0 inp inn out ota_fc
Vdd    vdd   0    {vdd}
Vcm    cm    0    dc {vcm} ac 0
Vdiff  inp   cm   dc 0 ac 0
Lfb    out   inn  1e9
Cfb    inn   cm   1
Cload  out   0    2p

.control
set noaskquit

* common mode
alter Vcm acmag=1
alter Vdiff acmag=0
ac dec 10 1 100k
meas ac acm_db find vdb(out) at=10

* differential
alter Vcm acmag=0
alter Vdiff acmag=1
ac dec 10 1 100k
meas ac adm_db find vdb(out) at=10

let cmrr_db = adm_db - ac1.acm_db
print cmrr_db
.endc
.end
