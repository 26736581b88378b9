# ------------------------------------------------------------------------------
# sizing_wider_tail.toml   a sizing that meets the guarded slew on the bench
# ------------------------------------------------------------------------------
# The device sizes of designs/ota_fc/sizing.toml at 0686b50 (the v2 sizing)
# with the tail M3 widened by 5 %, from 28.640 um to 30.080 um (3.76 um
# fingers). At ss_cold its slew bench reads 11.63 V/us rising and 11.42 V/us
# falling, over the 11 V/us of the sizer's guarded slew rows, while stage
# one's slew estimate reads 9.48 V/us (tests/test_slew_estimate.py).

[device.M1]
kind   = "nfet_01v8"
w      = 59.040
l      = 0.995
nf     = 8

[device.M2]
kind   = "nfet_01v8"
w      = 59.040
l      = 0.995
nf     = 8

[device.M3]
kind   = "nfet_01v8"
w      = 30.080
l      = 1.075
nf     = 8

[device.M4]
kind   = "pfet_01v8"
w      = 803.520
l      = 2.500
nf     = 72

[device.M5]
kind   = "pfet_01v8"
w      = 803.520
l      = 2.500
nf     = 72

[device.M6]
kind   = "pfet_01v8_lvt"
w      = 623.480
l      = 1.000
nf     = 52

[device.M7]
kind   = "pfet_01v8_lvt"
w      = 623.480
l      = 1.000
nf     = 52

[device.M8]
kind   = "nfet_01v8"
w      = 20.150
l      = 1.175
nf     = 2

[device.M9]
kind   = "nfet_01v8"
w      = 20.150
l      = 1.175
nf     = 2

[device.M10]
kind   = "nfet_01v8"
w      = 8.310
l      = 1.075
nf     = 1

[device.M11]
kind   = "nfet_01v8"
w      = 8.310
l      = 1.075
nf     = 1

[device.MR1]
kind   = "nfet_01v8"
w      = 14.760
l      = 0.995
nf     = 2

[device.MR2]
kind   = "nfet_01v8"
w      = 59.040
l      = 0.995
nf     = 8

[device.MRP1]
kind   = "pfet_01v8_lvt"
w      = 4.000
l      = 1.075
nf     = 4

[device.MRP2]
kind   = "pfet_01v8_lvt"
w      = 4.000
l      = 1.075
nf     = 4

[device.MST1]
kind   = "nfet_01v8"
w      = 0.420
l      = 0.995
nf     = 1

[device.MST2]
kind   = "pfet_01v8"
w      = 0.420
l      = 20.000
nf     = 1

[device.MST3]
kind   = "pfet_01v8"
w      = 0.420
l      = 20.000
nf     = 1

[device.MST4]
kind   = "nfet_01v8"
w      = 14.760
l      = 0.995
nf     = 2

[device.MB0]
kind   = "pfet_01v8_lvt"
w      = 4.000
l      = 1.075
nf     = 4

[device.MB1]
kind   = "nfet_01v8"
w      = 3.580
l      = 1.075
nf     = 1

[device.MB2]
kind   = "nfet_01v8"
w      = 7.160
l      = 1.075
nf     = 2

[device.MB3]
kind   = "pfet_01v8"
w      = 167.400
l      = 2.500
nf     = 15

[device.MB4]
kind   = "nfet_01v8"
w      = 3.580
l      = 1.075
nf     = 1

[device.MB5]
kind   = "pfet_01v8_lvt"
w      = 3.120
l      = 1.000
nf     = 1

[device.MB6]
kind   = "pfet_01v8"
w      = 167.400
l      = 2.500
nf     = 15

[device.MB7]
kind   = "nfet_01v8"
w      = 0.485
l      = 1.175
nf     = 1

[device.RS]
kind   = "res_high_po_0p35"
l      = 10.025
bodies = 1
