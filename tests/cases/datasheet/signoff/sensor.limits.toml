# Datasheet test limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddd = 1.8}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {vddd = 1.62}

[[spec]]
name = "trimmed_error"
figure = "transfer.trim_err_max_c"
max = 3
unit = "degC"
at = {vdd = 1.8}
about = "largest |reading - temperature| at the five readings"

[[spec]]
name = "untrimmed_sigma"
figure = "spread.reading_c"
max = 5
unit = "degC"
samples = 3
statistic = "sigma"
corners = ["tt"]
at = {temp = 27, vdd = 1.8}
about = "1-sigma of the untrimmed reading at 27 degC"

[[spec]]
name = "resolution"
figure = "transfer.lsb_per_c_min"
min = 0.5
unit = "LSB/degC"
about = "smallest count step per degC"

[[spec]]
name = "supply_sensitivity"
figure = "supply.c_per_100mv"
max = 2
unit = "degC/100mV"
at = {temp = 27}
about = "reading change per 100 mV of the analog supply"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
about = "failed cases of the logic bench"

[[spec]]
name = "model_match"
figure = "model.match_max_c"
max = 1
unit = "degC"
about = "largest |model reading - transistor reading|"
