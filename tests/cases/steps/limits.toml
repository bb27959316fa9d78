kind = "analog"
kit = "sky130"

# k picks the figures of each corner in the decks
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {k = 0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
params = {k = 1}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 125
params = {k = 2}

# a window of 10, so a tolerance of 0.01
[[spec]]
name = "near_gain"
figure = "near.gain"
min = 0
max = 10

[[spec]]
name = "first_gain"
figure = "first.gain"
min = 0
max = 10

[[spec]]
name = "last_gain"
figure = "last.gain"
min = 0
max = 10

# a lone limit of 0, so 0.1 % of the figure at 0.05 ns: 0.005 for 5
[[spec]]
name = "zero_lead"
figure = "zero.lead"
min = 0

# a lone limit of 2, so 0.002
[[spec]]
name = "zero_level"
figure = "zero.level"
max = 2
stretch = true

[[spec]]
name = "gap_gain"
figure = "gap.gain"
min = 0
max = 10

[[spec]]
name = "vanish_gain"
figure = "vanish.gain"
min = 0
max = 10

[[spec]]
name = "nofigure_gain"
figure = "nofigure.gain"
min = 0
max = 10

[[spec]]
name = "crash_gain"
figure = "crash.gain"
min = 0
max = 10

[[spec]]
name = "fixed_gain"
figure = "fixed.gain"
min = 0
max = 10

[[spec]]
name = "dc_gain"
figure = "dc.gain"
min = 0
max = 10

[[spec]]
name = "absent_gain"
figure = "absent.gain"
min = 0
max = 10

# a row that names one corner, so its bench is studied there alone
[[spec]]
name = "lone_gain"
figure = "lone.gain"
min = 0
max = 10
corners = ["ss_cold"]
reason = "a case of the step study"

[[spec]]
name = "commanded_gain"
figure = "commanded.gain"
min = 0
max = 10

# a row on the pending list whose figure the bench does not print yet
[[spec]]
name = "waiting_gain"
figure = "waiting.gain"
min = 0
max = 10

[[spec]]
name = "waiting_later"
figure = "waiting.later"
min = 0
max = 10

[[spec]]
name = "nodeck_gain"
figure = "nodeck.gain"
min = 0
max = 10

[[spec]]
name = "waiting_stretch"
figure = "waiting.extra"
min = 0
stretch = true

[[spec]]
name = "stretchy_gain"
figure = "stretchy.gain"
min = 0
max = 10

# a tolerance of 0.01, which 0.2n exceeds
[[spec]]
name = "stretchy_spread"
figure = "stretchy.spread"
min = 0
max = 10
stretch = true
