# cells a and b are sizes; d lies outside the sizes folders; e is a plain cell

[library]
layout = "build/mag/{cell}.mag"

[[cell]]
name      = "a"
layout    = "build/sizes/mag/a.mag"
schematic = "cells/sizes/a.spice"

[[cell]]
name      = "b"
layout    = "build/sizes/mag/b.mag"
schematic = "cells/sizes/b.spice"

[[cell]]
name   = "d"
layout = "build/mag/d.mag"

[[cell]]
name = "e"

[[rebuilt]]
committed = "cells/sizes/*.spice"
built     = "build/sizes/spice/*.spice"
