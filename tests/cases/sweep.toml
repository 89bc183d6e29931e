# a small sweep for test_sweep.tcl, in the layout of sweeps/

include = "benches/benches.toml"

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the driver is an analog block judged by its own benches, so no Liberty exists"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.14
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "hot"
process = "tt"
vdd = 1.26
temp = 85

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 100
unit = "ns"
corners = ["cold", "hot"]
samples = 2

[[spec]]
name = "dc_gain"
figure = "openloop.a0_db"
min = 60
unit = "dB"
corners = ["cold", "hot"]
samples = 2

[[spec]]
name = "psrr_stretch"
figure = "psrr.psrr_1mhz_db"
min = 40
unit = "dB"
stretch = true
corners = ["cold", "hot"]
samples = 2

[[spec]]
name = "overload.recovery_ns"
figure = "overload.recovery_ns"
unit = "ns"
stretch = true
corners = ["cold", "hot"]
samples = 2

[[spec]]
name = "offset"
figure = "cal.offset_mv"
max = 1.5
unit = "mV"
corners = ["cold", "hot"]
samples = 3

[[spec]]
name = "offset_before_trim"
figure = "cal.offset_before_mv"
unit = "mV"
stretch = true
corners = ["cold", "hot"]
samples = 3

[[spec]]
name = "cal.code"
figure = "cal.code"
stretch = true
corners = ["cold", "hot"]
samples = 3
