name = "vco_blk"
kind = "analog"

[library]
cells = ["vco_blk", "vco_other"]
layout = "build/gds/{cell}.gds"
