.subckt divider in divn4 divn3 divn2 divn1 divn0 out vdd vss
Xretime in mb0 ck out vdd vss div_retime
Xcell0 ck mb1 pb0 mb0 q0 vdd vss div23
Xcell1 q0 mb2 pb1 mb1 q1 vdd vss div23
Xcell2 q1 mb3 pb2 mb2 q2 vdd vss div23
Xcell3 q2 pb4 pb3 mb3 vdd vss div23_last
Xload mb0 divn4 divn3 divn2 divn1 divn0 pb4 pb3 pb2 pb1 pb0 vdd vss div_load
.ends
