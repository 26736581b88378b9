# Seed vector of design-review case R8: VIC(max) = 1.2 V, VOUT(max) = 1.35 V.
# The source overdrive is the reference's step-3 reading, (1.8 - 1.35) / 2.
[vector]
sr_vus        = 20.0
ugb_mhz       = 25.0
vic_min       = 0.90
vic_max       = 1.20
vout_min      = 0.40
vout_max      = 1.35
cl_pf         = 2.0
vdd           = 1.80
vcm           = 0.95
max_finger_um = 5.0

[lengths]
input    = 0.5
tail     = 2.0
source   = 2.0
pcascode = 1.5
ncascode = 1.5
mirror   = 2.0
unit     = 2.0
vcp      = 2.0
vcn      = 2.0
startup  = 20.0

[overdrive]
input    = 0.06
tail     = 0.10
source   = 0.225
pcascode = 0.12
ncascode = 0.12
mirror   = 0.20
unit     = 0.30
vcp      = 0.45
vcn      = 0.50

[core]
k          = 4
units      = 4
pair_ratio = 4
vbn_units  = 4
vcn_units  = 4
vbp_sinks  = 2
vcp_sinks  = 1
