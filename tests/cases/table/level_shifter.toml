include = "signoff/common/corners.toml"

[library]
cells = ["level_shifter"]

[[cell]]
name = "level_shifter"
layout = "build/gds/level_shifter.gds"
schematic = ["cells/level_shifter.sp"]

[[spec]]
name = "shift_delay"
figure = "shift_delay.delay_ns"
max = 3
unit = "ns"
about = "Level shifter delay, in to out"
