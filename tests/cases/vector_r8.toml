# Seed vector of design-review case R8: VIC(max) = 1.2 V, VOUT(max) = 1.35 V.
# The source overdrive is the reference's step-3 reading, (1.8 - 1.35) / 2.
# MB6 was converted to the VBP-mirror leg of the present topology: five of MB3's
# fingers, 10 uA where four core units gave 5 uA. The VCP and VCN diodes take
# the committed design's bias margins in place of their lengths and overdrives.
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
startup  = 20.0

[overdrive]
input    = 0.06
tail     = 0.10
source   = 0.225
pcascode = 0.12
ncascode = 0.12
mirror   = 0.20
unit     = 0.30

[core]
k           = 4
units       = 4
pair_ratio  = 4
vbn_units   = 4
vcn_sources = 5
vbp_sinks   = 2
vcp_sinks   = 1

[bias]
source_margin = 0.137
mirror_margin = 0.1
