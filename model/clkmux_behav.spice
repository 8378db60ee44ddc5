.subckt clkmux dco ref bypass out state vdd vss
Bout out vss V = v(bypass) > v(vdd)/2 ? v(ref) : v(dco)
Bstate state vss V = v(bypass) > v(vdd)/2 ? v(vdd) : 0
.ends
