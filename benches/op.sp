* ota_fc op testbench
*------------------------------------------------------------------------------
* op.sp             supply current and saturation margins of ota_fc
*------------------------------------------------------------------------------
* The block makes its own bias, so idd_ua counts every current into VDD.
* The device table printed by show is read by the post script amats.satmargin, which
* prints the smallest saturation margin and names its device. The cascode gates
* vcp_v and vcn_v are printed for the mismatch rows.

.param vdd=1.8 vcm=0.95

Xdut vdd 0 inp out out ota_fc
Vdd    vdd   0    {vdd}
Vcm    inp   0    {vcm}
Cload  out   0    2p

.control
set noaskquit
op
let idd_ua = -i(Vdd)*1e6
print idd_ua
let vcp_v = v(xdut.vcp)
let vcn_v = v(xdut.vcn)
print vcp_v
print vcn_v
show m : vds vdsat
.endc
.end
