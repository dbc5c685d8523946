[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[spec]]
name = "vce"
figure = "vce.vce_max_v"
max = 1.6
unit = "V"
about = "Largest VCE"
