# Reader subset
include = "signoff/none.toml"

[[spec]]
name = "quoted" # a comment after a value
about = "a \"quoted\" word, a back\\slash and a \u00b0 sign"
min = -1.5e-3
max = 1_000
stretch = true
corners = ["tt", "ss_cold" , "ff_hot"]

[spice]
include = []

[[spec]]
name = "second"
max = 0
