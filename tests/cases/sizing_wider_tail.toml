# ------------------------------------------------------------------------------
# sizing_wider_tail.toml   a sizing that meets the guarded slew on the bench
# ------------------------------------------------------------------------------
# A copy of designs/ota_fc/sizing.toml at 0686b50 (the v2 sizing) with the
# tail M3 widened by 5 %, from 28.640 um to 30.080 um (3.76 um fingers).
# Nothing else changed, so the [prediction] and per-device figures below are
# v2's, and M3's do not hold for the wider device. At ss_cold its slew bench reads 11.63 V/us rising
# and 11.42 V/us falling, over the 11 V/us of the sizer's guarded slew rows,
# while stage one's slew estimate reads 9.48 V/us (tests/test_slew_estimate.py).
[prediction]
gain_db     = 83.92
r9_mohm     = 133.466
r_ii_mohm   = 45.314
idd_ua      = 129.80
power_uw    = 210.3
rs_kohm     = 10.939
iref_ua     = 5.028
i3_ua       = 40.22
sr_pred_vus = 20.11

node_tail    = 0.2642
node_f1      = 1.4115
node_vbp     = 0.5598
node_vcp     = 0.9057
node_vcn     = 1.0321
node_vbn     = 0.6800
node_vgn     = 0.6200
node_mir     = 0.7456
node_s8      = 0.2843
node_out     = 0.9500
node_f2      = 1.4115
node_s9      = 0.2843
node_vgp     = 0.9317
node_rs      = 0.0522

[run]
command        = "make seed"
source         = "seed model, warm start"
warm_start     = "make size, alc-pso seed 2, at e055134: the plain-diode design of 2,104.8 um2 with its particle's vector"
set_here       = "PMOS cascode length and overdrive, folding-source length, bias margins and finger width, from the crossing probe of the seed sizing at every process and passive corner"
sizer_at_seed2 = "make size SEED=2 on the v2 topology at 123984d: 2,710.3 um2, met its own table, missed the crossings on the schematic (59.17 dB at fs, 125 C, 1.62 V, 1.15 V out; M8 at 49.6 mV at ss_low_hot, 125 C, 1.98 V)"
area_um2       = 6452.4
ngspice        = "ngspice-45"
base_vector    = "designs/ota_fc/base_vector.toml sha256 cbcbf621d782"
constants      = "data/sky130_square_law.toml sha256 726751cea20e"

[device.M1]
kind   = "nfet_01v8"
w      = 59.040
l      = 0.995
nf     = 8
wl     = 59.352
id_ua  = 19.089
gm_us  = 517.64
vdsat  = 0.0566
vds    = 1.1474
margin = 1.0908

[device.M2]
kind   = "nfet_01v8"
w      = 59.040
l      = 0.995
nf     = 8
wl     = 59.352
id_ua  = 19.089
gm_us  = 517.64
vdsat  = 0.0566
vds    = 1.1474
margin = 1.0908

[device.M3]
kind   = "nfet_01v8"
w      = 30.080
l      = 1.075
nf     = 8
wl     = 26.641
id_ua  = 38.178
gm_us  = 643.30
vdsat  = 0.1187
vds    = 0.1187
margin = 0.0000

[device.M4]
kind   = "pfet_01v8"
w      = 803.520
l      = 2.500
nf     = 72
wl     = 321.473
id_ua  = 45.813
gm_us  = 1247.39
vdsat  = 0.0735
vds    = 0.2085
margin = 0.1350

[device.M5]
kind   = "pfet_01v8"
w      = 803.520
l      = 2.500
nf     = 72
wl     = 321.473
id_ua  = 45.813
gm_us  = 1247.39
vdsat  = 0.0735
vds    = 0.2085
margin = 0.1350

[device.M6]
kind   = "pfet_01v8_lvt"
w      = 623.480
l      = 1.000
nf     = 52
wl     = 623.497
id_ua  = 26.724
gm_us  = 711.59
vdsat  = 0.0535
vds    = 0.6659
margin = 0.6124

[device.M7]
kind   = "pfet_01v8_lvt"
w      = 623.480
l      = 1.000
nf     = 52
wl     = 623.497
id_ua  = 26.724
gm_us  = 711.59
vdsat  = 0.0535
vds    = -0.0615
margin = -0.1150

[device.M8]
kind   = "nfet_01v8"
w      = 20.150
l      = 1.175
nf     = 2
wl     = 17.147
id_ua  = 26.724
gm_us  = 434.92
vdsat  = 0.1229
vds    = 0.4613
margin = 0.3384

[device.M9]
kind   = "nfet_01v8"
w      = 20.150
l      = 1.175
nf     = 2
wl     = 17.147
id_ua  = 26.724
gm_us  = 434.92
vdsat  = 0.1229
vds    = 0.0229
margin = -0.1000

[device.M10]
kind   = "nfet_01v8"
w      = 8.310
l      = 1.075
nf     = 1
wl     = 7.732
id_ua  = 26.724
gm_us  = 289.95
vdsat  = 0.1843
vds    = 0.2843
margin = 0.1000

[device.M11]
kind   = "nfet_01v8"
w      = 8.310
l      = 1.075
nf     = 1
wl     = 7.732
id_ua  = 26.724
gm_us  = 289.95
vdsat  = 0.1843
vds    = 0.2843
margin = 0.1000

[device.MR1]
kind   = "nfet_01v8"
w      = 14.760
l      = 0.995
nf     = 2
wl     = 14.838
id_ua  = 4.772
gm_us  = 129.41
vdsat  = 0.0566
vds    = 0.6200
margin = 0.5634

[device.MR2]
kind   = "nfet_01v8"
w      = 59.040
l      = 0.995
nf     = 8
wl     = 59.352
id_ua  = 4.772
gm_us  = 129.41
vdsat  = 0.0283
vds    = 0.8795
margin = 0.8512

[device.MRP1]
kind   = "pfet_01v8_lvt"
w      = 4.000
l      = 1.075
nf     = 4
wl     = 3.723
id_ua  = 4.772
gm_us  = 32.57
vdsat  = 0.2930
vds    = 1.0000
margin = 0.7070

[device.MRP2]
kind   = "pfet_01v8_lvt"
w      = 4.000
l      = 1.075
nf     = 4
wl     = 3.723
id_ua  = 4.772
gm_us  = 32.57
vdsat  = 0.2930
vds    = 0.6883
margin = 0.3953

[device.MST1]
kind   = "nfet_01v8"
w      = 0.420
l      = 0.995
nf     = 1
wl     = 0.422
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
w      = 14.760
l      = 0.995
nf     = 2
wl     = 14.838
id_ua  = 0.000
gm_us  = 0.00
vdsat  = 0.0000
vds    = 0.0000
margin = 0.0000

[device.MB0]
kind   = "pfet_01v8_lvt"
w      = 4.000
l      = 1.075
nf     = 4
wl     = 3.723
id_ua  = 4.772
gm_us  = 32.57
vdsat  = 0.2930
vds    = 0.9400
margin = 0.6470

[device.MB1]
kind   = "nfet_01v8"
w      = 3.580
l      = 1.075
nf     = 1
wl     = 3.330
id_ua  = 4.772
gm_us  = 80.41
vdsat  = 0.1187
vds    = 0.6800
margin = 0.5613

[device.MB2]
kind   = "nfet_01v8"
w      = 7.160
l      = 1.075
nf     = 2
wl     = 6.660
id_ua  = 9.544
gm_us  = 160.82
vdsat  = 0.1187
vds    = 0.5598
margin = 0.4411

[device.MB3]
kind   = "pfet_01v8"
w      = 167.400
l      = 2.500
nf     = 15
wl     = 66.973
id_ua  = 9.544
gm_us  = 259.87
vdsat  = 0.0735
vds    = 1.0602
margin = 0.9867

[device.MB4]
kind   = "nfet_01v8"
w      = 3.580
l      = 1.075
nf     = 1
wl     = 3.330
id_ua  = 4.772
gm_us  = 80.41
vdsat  = 0.1187
vds    = 0.9057
margin = 0.7871

[device.MB5]
kind   = "pfet_01v8_lvt"
w      = 3.120
l      = 1.000
nf     = 1
wl     = 3.121
id_ua  = 4.772
gm_us  = 29.87
vdsat  = 0.3196
vds    = 0.7143
margin = 0.3947

[device.MB6]
kind   = "pfet_01v8"
w      = 167.400
l      = 2.500
nf     = 15
wl     = 66.973
id_ua  = 9.544
gm_us  = 259.87
vdsat  = 0.0735
vds    = 0.5879
margin = 0.5145

[device.MB7]
kind   = "nfet_01v8"
w      = 0.485
l      = 1.175
nf     = 1
wl     = 0.413
id_ua  = 9.544
gm_us  = 40.35
vdsat  = 0.4731
vds    = 1.0321
margin = 0.5589

[device.RS]
kind   = "res_high_po_0p35"
l      = 10.025
bodies = 1
