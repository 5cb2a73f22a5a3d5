kind = "cells"
kit = "ihp-sg13g2"
include = "$run/signoff_cells.toml"

[vars]
run = "build/routing_suite_selftest"

[library]
layout = "$run/gds/{cell}.gds"
schematic = "tests/cases/routing/{cell}/{cell}.cdl"
lef = ["$run/lef/{cell}.lef", "tech/pixcount_site.lef"]
tap = "TAP"

[[cell]]
name = "TAP"
schematic = "cells/TAP/TAP.cdl"
