kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125   # hot
params = {rscale = 1.2, cscale = 1.2, cwire = 0.15e-15}

[[corner]]
name = "novdd"
process = "ff"
temp = -40

[[spec]]
name = "dco_low"
figure = "dco.f_min_ghz"
max = 5.6
