# A stand-in for signoff/lna.toml: small benches on a divider, and benches that fail on purpose.
include = "tests/cases/crossings/limits.toml"

[[cell]]
name = "lna"
layout = "nowhere/lna.gds"
schematic = "nowhere/lna.spice"

[[bench]]
name = "divider"
deck = "tests/cases/crossings/divider.sp"
post = "python3 tests/cases/crossings/post.py"

[[bench]]
name = "probe"
command = "python3 tests/cases/crossings/probe.py"
cell = "lna"

[[bench]]
name = "crash"
command = "echo 'crash.py: the netlist has no node x' >&2; exit 3"
cell = "lna"

[[bench]]
name = "silent"
command = "echo 'all done'"
cell = "lna"

[[bench]]
name = "broken"
deck = "tests/cases/crossings/broken.sp"

[[bench]]
name = "partial"
command = "echo 'other = 1'"
cell = "lna"

[[spec]]
name = "partial_needed"
figure = "partial.needed"
max = 1
