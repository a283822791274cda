# one cell in two tables

[[cell]]
name = "a"

[[cell]]
name = "a"
