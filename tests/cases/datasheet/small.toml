# datasheet test configuration
include = "tests/cases/datasheet/limits.toml"
name = "small"

[[spec]]
name = "current_ua"
about = "Idle current"
figure = "sleep.idd_ua"
max = 2.0
unit = "uA"

[[spec]]
name = "access_ns"
about = "Access"
figure = "access.access_ns"
max = 4.0
unit = "ns"
stretch = true

[[spec]]
name = "march"
about = "March"
figure = "model.march_reads_ok"
min = 160
unit = "reads"
