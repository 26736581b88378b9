# test input of tests/test_layout_ota.py: a provisional ota_fc v1 sizing, not a design
# MB6 was converted to the VBP-mirror leg of the present topology: pfet_01v8, four fingers of
# MB3's 5 um by 2 um finger, for the half Iref that its two core-mirror fingers carried.

[device.M1]
kind = "nfet_01v8"
w = 40.000
l = 1.000
nf = 8

[device.M2]
kind = "nfet_01v8"
w = 40.000
l = 1.000
nf = 8

[device.M3]
kind = "nfet_01v8"
w = 64.000
l = 1.000
nf = 16

[device.M4]
kind = "pfet_01v8"
w = 400.000
l = 2.000
nf = 80

[device.M5]
kind = "pfet_01v8"
w = 400.000
l = 2.000
nf = 80

[device.M6]
kind = "pfet_01v8_lvt"
w = 240.000
l = 1.000
nf = 48

[device.M7]
kind = "pfet_01v8_lvt"
w = 240.000
l = 1.000
nf = 48

[device.M8]
kind = "nfet_01v8"
w = 16.000
l = 1.000
nf = 4

[device.M9]
kind = "nfet_01v8"
w = 16.000
l = 1.000
nf = 4

[device.M10]
kind = "nfet_01v8"
w = 12.000
l = 2.000
nf = 3

[device.M11]
kind = "nfet_01v8"
w = 12.000
l = 2.000
nf = 3

[device.MR1]
kind = "nfet_01v8"
w = 10.000
l = 1.000
nf = 2

[device.MR2]
kind = "nfet_01v8"
w = 40.000
l = 1.000
nf = 8

[device.MRP1]
kind = "pfet_01v8_lvt"
w = 8.000
l = 2.000
nf = 4

[device.MRP2]
kind = "pfet_01v8_lvt"
w = 8.000
l = 2.000
nf = 4

[device.MST1]
kind = "nfet_01v8"
w = 0.420
l = 1.000
nf = 1

[device.MST4]
kind = "nfet_01v8"
w = 5.000
l = 1.000
nf = 1

[device.MB0]
kind = "pfet_01v8_lvt"
w = 8.000
l = 2.000
nf = 4

[device.MB1]
kind = "nfet_01v8"
w = 8.000
l = 1.000
nf = 2

[device.MB2]
kind = "nfet_01v8"
w = 16.000
l = 1.000
nf = 4

[device.MB3]
kind = "pfet_01v8"
w = 80.000
l = 2.000
nf = 16

[device.MB4]
kind = "nfet_01v8"
w = 8.000
l = 1.000
nf = 2

[device.MB5]
kind = "pfet_01v8_lvt"
w = 4.000
l = 2.000
nf = 1

[device.MB6]
kind = "pfet_01v8"
w = 20.000
l = 2.000
nf = 4

[device.MB7]
kind = "nfet_01v8"
w = 0.420
l = 4.000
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

[device.RS]
kind = "res_high_po_0p35"
l = 10.000
bodies = 1
