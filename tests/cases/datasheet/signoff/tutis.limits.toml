kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "error"
about = "Conversion error at 2 pF"
figure = "convert.error_pct_fs"
max = 0.2
unit = "% FS"

[[spec]]
name = "error_stretch"
about = "Conversion error at 2 pF, stretch"
figure = "convert.error_pct_fs"
max = 0.1
unit = "% FS"
stretch = true

[[spec]]
name = "gain"
about = "Open-loop DC gain"
figure = "gain.gain_db"
min = 75
unit = "dB"

[[spec]]
name = "agreement"
about = "Model code against the transistors"
figure = "agreement.agreement_pct_fs"
max = 0.1
unit = "% FS"
