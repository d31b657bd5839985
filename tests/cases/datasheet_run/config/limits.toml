# Cut-down corners and rows for tests/python/test_datasheet.py (the specification's part of the test's configuration).
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {wscale = 1, gbps = 16}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = {wscale = 1, gbps = 16}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {wscale = 1, gbps = 16}

[[spec]]
name = "prbs_corners"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 errors, every corner (transistors)"

[[spec]]
name = "eye_slow"
figure = "lane.eye_mv"
min = 40
unit = "mVppd"
corners = ["ss"]
about = "inner eye at the slow corner (transistors)"

[[spec]]
name = "eye_slow_wires2x"
figure = "lane.eye_mv"
min = 40
unit = "mVppd"
corners = ["ss"]
at = {wscale = 2}
about = "inner eye at the slow corner, wires doubled (transistors)"

[[spec]]
name = "ctle_boost_highest"
figure = "ctle_ac.boost_highest_db"
min = 11
unit = "dB"
about = "CTLE boost at the highest code (transistors)"

[[spec]]
name = "latch_offset"
figure = "latch_offset.offset_worst_mv"
max = 12
unit = "mV"
about = "data-latch offset, worst of the seeds (transistors)"

[[spec]]
name = "jtol"
figure = "model.jtol_uipp"
min = 0.3
unit = "UIpp"
about = "jitter tolerance, worst over frequency (model estimate)"

[[spec]]
name = "logic_lossy_channel"
figure = "logic.lossy_flagged"
min = 1
unit = "flag"
corners = ["tt"]
about = "the lossy channel flagged (logic)"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]
about = "routing violations (flow)"

[[spec]]
name = "prbs_20g"
figure = "lane.errors"
max = 0
unit = "bits"
corners = ["tt"]
at = {gbps = 20}
stretch = true
about = "PRBS7 errors at 20 Gb/s (transistors)"
