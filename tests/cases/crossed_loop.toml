# A configuration that includes itself
include = "tests/cases/crossed_loop.toml"
name = "crossed_loop"
