# ---------------------------------------------------------------------------
# sizing_v1.toml       v1's sizing of ota_fc, kept as a test case
# ---------------------------------------------------------------------------
# The sizing that amats seed wrote from v1's vector (now
# designs/ota_fc/base_vector.toml) with data/sky130_square_law.toml before
# the sizer replaced it. Tests that need sizes on the model's bin edges
# (L = 1 um and 2 um, W = 7 um) read it.
#
# MB6 was converted to the VBP-mirror leg of the present topology: a
# pfet_01v8 on vbp of ten fingers of MB3's 7 um by 2 um finger, which keeps
# v1's 5 uA in the VCN leg. Its gm, Vdsat and margin are the seed's for that
# size; MB5, MB7 and every other figure are v1's.
#
# The currents of the devices are the sizing's targets, taken from sr_vus.
# iref_ua, i3_ua and sr_pred_vus of [prediction] come from RS and the
# drawn sizes at tt, so they are what the core sets. The gain, IDD and
# power follow the targets.

[prediction]
gain_db     = 83.21
r9_mohm     = 119.631
r_ii_mohm   = 39.978
idd_ua      = 131.00
power_uw    = 212.2
rs_kohm     = 10.812
iref_ua     = 5.113
i3_ua       = 40.91
sr_pred_vus = 20.45

node_tail    = 0.2622
node_f1      = 1.3893
node_vbp     = 0.5618
node_vcp     = 0.8624
node_vcn     = 1.0392
node_vbn     = 0.6513
node_vgn     = 0.6219
node_mir     = 0.7492
node_s8      = 0.2782
node_out     = 0.9500
node_f2      = 1.3893
node_s9      = 0.2782
node_vgp     = 0.9267
node_rs      = 0.0541

[device.M1]
kind   = "nfet_01v8"
w      = 57.760
l      = 1.000
nf     = 8
wl     = 57.746
id_ua  = 20.000
gm_us  = 542.40
vdsat  = 0.0587
vds    = 1.1271
margin = 1.0684

[device.M2]
kind   = "nfet_01v8"
w      = 57.760
l      = 1.000
nf     = 8
wl     = 57.746
id_ua  = 20.000
gm_us  = 542.40
vdsat  = 0.0587
vds    = 1.1271
margin = 1.0684

[device.M3]
kind   = "nfet_01v8"
w      = 51.280
l      = 1.000
nf     = 8
wl     = 51.272
id_ua  = 40.000
gm_us  = 908.06
vdsat  = 0.0881
vds    = 0.2122
margin = 0.1241

[device.M4]
kind   = "pfet_01v8"
w      = 672.000
l      = 2.000
nf     = 96
wl     = 336.114
id_ua  = 48.000
gm_us  = 1306.12
vdsat  = 0.0735
vds    = 0.2307
margin = 0.1572

[device.M5]
kind   = "pfet_01v8"
w      = 672.000
l      = 2.000
nf     = 96
wl     = 336.114
id_ua  = 48.000
gm_us  = 1306.12
vdsat  = 0.0735
vds    = 0.2307
margin = 0.1572

[device.M6]
kind   = "pfet_01v8_lvt"
w      = 336.000
l      = 1.000
nf     = 42
wl     = 335.980
id_ua  = 28.000
gm_us  = 745.56
vdsat  = 0.0746
vds    = 0.6401
margin = 0.5655

[device.M7]
kind   = "pfet_01v8_lvt"
w      = 336.000
l      = 1.000
nf     = 42
wl     = 335.980
id_ua  = 28.000
gm_us  = 745.56
vdsat  = 0.0746
vds    = 0.2393
margin = 0.1647

[device.M8]
kind   = "nfet_01v8"
w      = 16.005
l      = 1.000
nf     = 3
wl     = 16.012
id_ua  = 28.000
gm_us  = 424.56
vdsat  = 0.1319
vds    = 0.4710
margin = 0.3391

[device.M9]
kind   = "nfet_01v8"
w      = 16.005
l      = 1.000
nf     = 3
wl     = 16.012
id_ua  = 28.000
gm_us  = 424.56
vdsat  = 0.1319
vds    = 0.6218
margin = 0.4899

[device.M10]
kind   = "nfet_01v8"
w      = 9.350
l      = 1.305
nf     = 2
wl     = 7.163
id_ua  = 28.000
gm_us  = 290.16
vdsat  = 0.1930
vds    = 0.2782
margin = 0.0852

[device.M11]
kind   = "nfet_01v8"
w      = 9.350
l      = 1.305
nf     = 2
wl     = 7.163
id_ua  = 28.000
gm_us  = 290.16
vdsat  = 0.1930
vds    = 0.2782
margin = 0.0852

[device.MR1]
kind   = "nfet_01v8"
w      = 14.440
l      = 1.000
nf     = 2
wl     = 14.437
id_ua  = 5.000
gm_us  = 135.60
vdsat  = 0.0587
vds    = 0.6219
margin = 0.5632

[device.MR2]
kind   = "nfet_01v8"
w      = 57.760
l      = 1.000
nf     = 8
wl     = 57.746
id_ua  = 5.000
gm_us  = 135.60
vdsat  = 0.0294
vds    = 0.8726
margin = 0.8433

[device.MRP1]
kind   = "pfet_01v8_lvt"
w      = 8.000
l      = 2.000
nf     = 4
wl     = 3.999
id_ua  = 5.000
gm_us  = 34.13
vdsat  = 0.2930
vds    = 0.9981
margin = 0.7051

[device.MRP2]
kind   = "pfet_01v8_lvt"
w      = 8.000
l      = 2.000
nf     = 4
wl     = 3.999
id_ua  = 5.000
gm_us  = 34.13
vdsat  = 0.2930
vds    = 0.6933
margin = 0.4003

[device.MST1]
kind   = "nfet_01v8"
w      = 0.420
l      = 1.000
nf     = 1
wl     = 0.420
id_ua  = 0.000
gm_us  = 0.00
vdsat  = 0.0000
vds    = 0.0000
margin = 0.0000

[device.MST2]
kind   = "pfet_01v8"
w      = 0.420
l      = 20.000
nf     = 1
wl     = 0.021
id_ua  = 0.000
gm_us  = 0.00
vdsat  = 0.0000
vds    = 0.0000
margin = 0.0000

[device.MST3]
kind   = "pfet_01v8"
w      = 0.420
l      = 20.000
nf     = 1
wl     = 0.021
id_ua  = 0.000
gm_us  = 0.00
vdsat  = 0.0000
vds    = 0.0000
margin = 0.0000

[device.MST4]
kind   = "nfet_01v8"
w      = 14.440
l      = 1.000
nf     = 2
wl     = 14.437
id_ua  = 0.000
gm_us  = 0.00
vdsat  = 0.0000
vds    = 0.0000
margin = 0.0000

[device.MB0]
kind   = "pfet_01v8_lvt"
w      = 8.000
l      = 2.000
nf     = 4
wl     = 3.999
id_ua  = 5.000
gm_us  = 34.13
vdsat  = 0.2930
vds    = 0.9687
margin = 0.6757

[device.MB1]
kind   = "nfet_01v8"
w      = 6.410
l      = 1.000
nf     = 1
wl     = 6.409
id_ua  = 5.000
gm_us  = 113.51
vdsat  = 0.0881
vds    = 0.6513
margin = 0.5632

[device.MB2]
kind   = "nfet_01v8"
w      = 12.820
l      = 1.000
nf     = 2
wl     = 12.818
id_ua  = 10.000
gm_us  = 227.01
vdsat  = 0.0881
vds    = 0.5618
margin = 0.4737

[device.MB3]
kind   = "pfet_01v8"
w      = 140.000
l      = 2.000
nf     = 20
wl     = 70.024
id_ua  = 10.000
gm_us  = 272.11
vdsat  = 0.0735
vds    = 1.0582
margin = 0.9847

[device.MB4]
kind   = "nfet_01v8"
w      = 6.410
l      = 1.000
nf     = 1
wl     = 6.409
id_ua  = 5.000
gm_us  = 113.51
vdsat  = 0.0881
vds    = 0.8624
margin = 0.7743

[device.MB5]
kind   = "pfet_01v8_lvt"
w      = 7.100
l      = 2.615
nf     = 1
wl     = 2.715
id_ua  = 5.000
gm_us  = 28.16
vdsat  = 0.3551
vds    = 0.7576
margin = 0.4025

[device.MB6]
kind   = "pfet_01v8"
w      = 70.000
l      = 2.000
nf     = 10
wl     = 35.012
id_ua  = 5.000
gm_us  = 136.05
vdsat  = 0.0735
vds    = 0.5808
margin = 0.5073

[device.MB7]
kind   = "nfet_01v8"
w      = 0.620
l      = 3.500
nf     = 1
wl     = 0.177
id_ua  = 5.000
gm_us  = 19.67
vdsat  = 0.5083
vds    = 1.0392
margin = 0.5309

[device.RS]
kind   = "res_high_po_0p35"
l      = 9.900
bodies = 1
