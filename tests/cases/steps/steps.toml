include = "tests/cases/steps/limits.toml"

[[cell]]
name = "steps_cell"
schematic = "tests/cases/steps/cell.spice"

[[bench]]
name = "near"
deck = "tests/cases/steps/near.spice"

[[bench]]
name = "first"
deck = "tests/cases/steps/first.spice"

[[bench]]
name = "last"
deck = "tests/cases/steps/last.spice"

[[bench]]
name = "zero"
deck = "tests/cases/steps/zero.spice"

[[bench]]
name = "gap"
deck = "tests/cases/steps/gap.spice"

[[bench]]
name = "vanish"
deck = "tests/cases/steps/vanish.spice"

[[bench]]
name = "nofigure"
deck = "tests/cases/steps/nofigure.spice"

[[bench]]
name = "crash"
deck = "tests/cases/steps/crash.spice"

[[bench]]
name = "fixed"
deck = "tests/cases/steps/fixed.spice"

[[bench]]
name = "dc"
deck = "tests/cases/steps/dc.spice"

[[bench]]
name = "unjudged"
deck = "tests/cases/steps/near.spice"

[[bench]]
name = "absent"
deck = "tests/cases/steps/absent.spice"

[[bench]]
name = "lone"
deck = "tests/cases/steps/near.spice"

[[bench]]
name = "commanded"
command = "python3 tests/cases/steps/command.py tests/cases/steps/near.spice"
cell = "steps_cell"

[[bench]]
name = "waiting"
deck = "tests/cases/steps/near.spice"

[[bench]]
name = "nodeck"
command = "python3 tests/cases/steps/command.py"
cell = "steps_cell"

[[bench]]
name = "stretchy"
deck = "tests/cases/steps/stretchy.spice"
