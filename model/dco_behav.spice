.subckt dco en band6 band5 band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out vdd vss
.param f_mid=6.4 band_step=0.01 fine_step=0.0004
Bcode code 0 V = 1*u(v(band0)-v(vdd)/2) + 2*u(v(band1)-v(vdd)/2) + 4*u(v(band2)-v(vdd)/2) + 8*u(v(band3)-v(vdd)/2) + 16*u(v(band4)-v(vdd)/2) + 32*u(v(band5)-v(vdd)/2) + 64*u(v(band6)-v(vdd)/2)
Bfine finecode 0 V = 1*u(v(fine0)-v(vdd)/2) + 2*u(v(fine1)-v(vdd)/2) + 4*u(v(fine2)-v(vdd)/2) + 8*u(v(fine3)-v(vdd)/2) + 16*u(v(fine4)-v(vdd)/2) + 32*u(v(fine5)-v(vdd)/2) + 64*u(v(fine6)-v(vdd)/2) + 128*u(v(fine7)-v(vdd)/2) + 256*u(v(fine8)-v(vdd)/2)
Bfreq freq 0 V = u(v(en)-v(vdd)/2) * (f_mid*(1 + band_step*(v(code)-64)) - fine_step*(v(finecode)-256))

* PHASE INTEGRATOR
* 1 nF charged by the frequency in GHz rises by one volt a cycle.
Bphase 0 phase I = v(freq)
Cphase phase 0 1n
Rleak phase 0 1e15

Bout out vss V = v(vdd, vss)/2 * (1 + tanh(8*sin(2*pi*v(phase))))
.ends
