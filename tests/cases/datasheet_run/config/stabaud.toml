# Cut-down configuration for tests/python/test_datasheet.py: includes limits.toml beside it.
include = "limits.toml"
name = "stabaud"

[[bench]]
name = "lane"
command = "true"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "ctle_ac"
deck = "none.sp"

[[bench]]
name = "latch_offset"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "test"

[[spec]]
name = "ctle_boost_highest_wires2x"
figure = "ctle_ac.boost_highest_db"
min = 11
unit = "dB"
corners = ["ss"]
at = {wscale = 2}
about = "CTLE boost at the highest code, wires doubled (transistors)"
