* ota_fc open-loop gains
*------------------------------------------------------------------------------
* open_loop.sp      gains of ota_fc with INN held at the buffer's output level
*------------------------------------------------------------------------------
* A second way to the rejection ratios of the psrr and cmrr benches. INN is
* a fixed source at the level that the buffer's own operating point gives
* OUT (vinn), so the block sits at the buffer's bias with no loop, and each
* gain at 10 Hz is read from its own source.

.param vdd=1.8 vcm=0.95 vinn=0.95

Xdut vdd vss inp inn out ota_fc
Vdd    vdd   0    dc {vdd} ac 0
Vss    vss   0    dc 0 ac 0
Vinp   inp   0    dc {vcm} ac 0
Vinn   inn   0    dc {vinn} ac 0
Cload  out   0    2p

.control
set noaskquit
op
let out_v = v(out)
print out_v

* differential, on INP alone
alter Vinp acmag=1
ac dec 10 1 100
meas ac adm_db find vdb(out) at=10
print adm_db

* common mode, on both inputs
alter Vinn acmag=1
ac dec 10 1 100
meas ac acm_db find vdb(out) at=10
print acm_db

* VDD alone
alter Vinp acmag=0
alter Vinn acmag=0
alter Vdd acmag=1
ac dec 10 1 100
meas ac avdd_db find vdb(out) at=10
print avdd_db

* VSS alone
alter Vdd acmag=0
alter Vss acmag=1
ac dec 10 1 100
meas ac avss_db find vdb(out) at=10
print avss_db
.endc
.end
