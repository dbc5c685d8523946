[[cell]]
name = "core"
layout = "build/gds/core.gds"
