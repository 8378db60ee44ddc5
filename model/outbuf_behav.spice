.subckt outbuf in out vdd vss
Bout out_drive vss V = v(in)
Rout out_drive out 100
.ends
