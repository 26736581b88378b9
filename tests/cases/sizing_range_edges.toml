# test input of tests/test_layout_ota.py: ota_fc at the edges of the sizer's range, not a design
# Lengths at the kit's minimum, fingers of 0.42 um and of the widest 13.86 um, odd and even nf,
# and RS of one 2 um body.
# MB6 was converted to the VBP-mirror leg of the present topology: pfet_01v8, two fingers of
# MB3's 0.93 um by 0.15 um finger.

[device.M1]
kind = "nfet_01v8"
w = 2.730
l = 0.150
nf = 3

[device.M2]
kind = "nfet_01v8"
w = 2.730
l = 0.150
nf = 3

[device.M3]
kind = "nfet_01v8"
w = 3.360
l = 0.150
nf = 8

[device.M4]
kind = "pfet_01v8"
w = 22.320
l = 0.150
nf = 24

[device.M5]
kind = "pfet_01v8"
w = 22.320
l = 0.150
nf = 24

[device.M6]
kind = "pfet_01v8_lvt"
w = 27.720
l = 0.350
nf = 2

[device.M7]
kind = "pfet_01v8_lvt"
w = 27.720
l = 0.350
nf = 2

[device.M8]
kind = "nfet_01v8"
w = 13.860
l = 0.150
nf = 1

[device.M9]
kind = "nfet_01v8"
w = 13.860
l = 0.150
nf = 1

[device.M10]
kind = "nfet_01v8"
w = 0.470
l = 0.150
nf = 1

[device.M11]
kind = "nfet_01v8"
w = 0.470
l = 0.150
nf = 1

[device.MR1]
kind = "nfet_01v8"
w = 0.910
l = 0.150
nf = 1

[device.MR2]
kind = "nfet_01v8"
w = 2.730
l = 0.150
nf = 3

[device.MRP1]
kind = "pfet_01v8_lvt"
w = 1.680
l = 0.350
nf = 4

[device.MRP2]
kind = "pfet_01v8_lvt"
w = 1.680
l = 0.350
nf = 4

[device.MST1]
kind = "nfet_01v8"
w = 0.420
l = 0.150
nf = 1

[device.MST2]
kind = "pfet_01v8"
w = 0.420
l = 20.000
nf = 1

[device.MST3]
kind = "pfet_01v8"
w = 0.420
l = 20.000
nf = 1

[device.MST4]
kind = "nfet_01v8"
w = 0.910
l = 0.150
nf = 1

[device.MB0]
kind = "pfet_01v8_lvt"
w = 1.680
l = 0.350
nf = 4

[device.MB1]
kind = "nfet_01v8"
w = 0.420
l = 0.150
nf = 1

[device.MB2]
kind = "nfet_01v8"
w = 0.840
l = 0.150
nf = 2

[device.MB3]
kind = "pfet_01v8"
w = 4.650
l = 0.150
nf = 5

[device.MB4]
kind = "nfet_01v8"
w = 0.420
l = 0.150
nf = 1

[device.MB5]
kind = "pfet_01v8_lvt"
w = 0.420
l = 0.350
nf = 1

[device.MB6]
kind = "pfet_01v8"
w = 1.860
l = 0.150
nf = 2

[device.MB7]
kind = "nfet_01v8"
w = 0.465
l = 0.150
nf = 1

[device.RS]
kind = "res_high_po_0p35"
l = 2.000
bodies = 1
