include = "tests/cases/tables/config.toml"

[[bench]]
name = "loop"
cell = ["core", "divider"]
command = "true"

[[bench]]
name = "qvco"
cell = "divider"
command = "true"

[[bench]]
name = "model"
cell = ["divider", "core"]
command = "true"

[[cell]]
name = "core"
layout = "layout/core.mag"
